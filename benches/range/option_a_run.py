#!/usr/bin/env python3
"""Range option (a): runs option_a.sp for each case and collects its figures

Each case is option_a.sp with its case block (corner, tank, first code, variant parameters)
swapped, run by ngspice in build/option_a/<case>/, at most two at a time, one thread each.
The figures ('name = value' lines) of every case go to build/option_a/summary.md, and the
critical case's waveforms to build/option_a/option_a_critical.png.

    python3 benches/range/option_a_run.py            every case, and the sink's delay
    python3 benches/range/option_a_run.py NAME ...   some cases ('sink' for option_a_sink.sp)
"""
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
BUILD = ROOT / "build" / "option_a"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"

# the project's corners (signoff/nanosense.limits.toml)
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", "dio_tt", 27, 3.3),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", "dio_ss", -40, 3.0),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", "dio_ff", 85, 3.6),
}

# name: corner, tank, first code (the deck searches its neighbours by the law), variant params,
# follower edits (applied to the case's copy of follower.inc only)
CASES = {
    # the critical case and its range 0 counterpart
    "t2_ss_cold": ("ss_cold", 2, 39, {}, []),
    "t1_tt": ("tt", 1, 13, {}, []),
    # the loop at the other corners
    "t2_tt": ("tt", 2, 49, {}, []),
    "t2_ff_hot": ("ff_hot", 2, 53, {}, []),
    "t1_ss_cold": ("ss_cold", 1, 4, {}, []),
    "t1_ff_hot": ("ff_hot", 1, 17, {}, []),
    # range 0 with the driver at 1 uA (3 uA standing) and 3 pF switched in at y
    "t1_tt_drv1": ("tt", 1, 13, {"ibd": "1u"},
                   [("xcy2 y cyb cap_cmim w=31.6u l=31.6u", "xcy2 y cyb cap_cmim w=44.7u l=44.7u")]),
    # string A with every head moved to sw's end of its path
    "t2_ss_cold_heads_first": ("ss_cold", 2, 39, {"hfirst": 1}, []),
    # 5 pF bypass of each degeneration; y's capacitance retuned for about 60 deg
    "t2_ss_cold_bypass": ("ss_cold", 2, 39, {"cbyp": "5p"},
                          [("xcy1 y avss cap_cmim w=15.3u l=15.3u",
                            "xcy1 y avss cap_cmim w=31.6u l=31.6u")]),
    "t1_tt_bypass": ("tt", 1, 13, {"cbyp": "5p"},
                     [("xcy2 y cyb cap_cmim w=31.6u l=31.6u", "xcy2 y cyb cap_cmim w=22.4u l=22.4u")]),
}

PARAMS = {"cbyp": 0, "hfirst": 0, "m2w": "60u", "m2l": "16u", "m2ng": 6, "ibd": 0}


def header(corner, tank, code, variant):
    mos, res, cap, dio, temp, vdd = CORNERS[corner]
    par = dict(PARAMS, **variant)
    lines = ["* case begin",
             f".lib {MODELS}/cornerMOShv.lib {mos}",
             f".lib {MODELS}/cornerRES.lib {res}",
             f".lib {MODELS}/cornerCAP.lib {cap}",
             f".lib {MODELS}/cornerDIO.lib {dio}",
             f".temp {temp}",
             f".param vdd={vdd} tank={tank} code={code}",
             ".param " + " ".join(f"{k}={v}" for k, v in par.items()),
             ""]
    return "\n".join(lines)


def prepare(name):
    corner, tank, code, variant, edits = CASES[name]
    run = BUILD / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    shutil.copy(HERE / "option_a_string.inc", run / "option_a_string.inc")
    follower = (HERE / "follower.inc").read_text()
    for old, new in edits:
        if old not in follower:
            sys.exit(f"option_a_run: edit of case {name} not found in follower.inc")
        follower = follower.replace(old, new)
    (run / "follower.inc").write_text(follower)
    deck = (HERE / "option_a.sp").read_text()
    a, b = deck.index("* case begin"), deck.index("* case end")
    (run / "option_a.sp").write_text(deck[:a] + header(corner, tank, code, variant) + deck[b:])
    return run


def simulate(name):
    run = prepare(name)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    with open(run / "option_a.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "option_a.sp"], cwd=run, env=env,
                            stdout=log, stderr=subprocess.STDOUT).returncode
    text = (run / "option_a.log").read_text(errors="replace")
    figures = {}
    for key, value in re.findall(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", text, re.M):
        figures.setdefault(key, []).append(value)
    return name, rc, figures


KEYS = ["code", "r1_eff_ohm", "i_b_a", "fu_hz", "pm_deg", "vy_v", "vg_v", "idrv_a",
        "step_a", "step_ideal_a", "tset_copy_s", "tset_x_s", "tset_string_s", "tset_follower_s",
        "err50_pct", "ripple_loss_pct", "string_loss_pct", "follower_loss_pct",
        "ripple_loss_prev_pct"]


def plot(name):
    try:
        import numpy as np
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        return
    log = (BUILD / name / "option_a.log").read_text(errors="replace")
    reff = float(re.search(r"^r1_eff_ohm = (\S+)", log, re.M).group(1))
    data = np.loadtxt(BUILD / name / "option_a_tran.txt")
    t, icp, istr, x, sw = data[:, 0] * 1e6, data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    last = (t >= 9.0) & (t <= 10.0)
    ib = icp[last].mean() - ((sw[last] - 0.9) / reff).mean()
    fig, ax = plt.subplots(3, 1, figsize=(7.5, 7))
    for panel, (t0, t1, title) in enumerate([(0.95, 4.0, "falling edge at 1 us"),
                                              (9.0, 10.0, "last period")]):
        m = (t >= t0) & (t <= t1)
        ax[panel].plot(t[m], icp[m] * 1e6, lw=1.0, label="copy M3")
        ax[panel].plot(t[m], (ib - istr[m]) * 1e6, lw=0.7, label="I_B + string A alone (x held)")
        ax[panel].plot(t[m], (ib + (sw[m] - 0.9) / reff) * 1e6, lw=0.7, ls="--",
                       label="I_B + (v_sw - 0.9 V)/R1_eff")
        lo, hi = icp[m].min(), icp[m].max()
        span = max(hi - lo, 0.2 * abs(ib))
        ax[panel].set_ylim((lo - 0.6 * span) * 1e6, (hi + 0.6 * span) * 1e6)
        ax[panel].set_ylabel("current (uA)")
        ax[panel].set_title(title, fontsize=9)
    ax[1].legend(fontsize=7, loc="lower left")
    m = last
    ax[2].plot(t[m], x[m] * 1e3, lw=0.8)
    ax[2].set_ylabel("x (mV), last period")
    ax[2].set_xlabel("time (us)")
    fig.suptitle(f"range option (a), case {name}", fontsize=10)
    fig.tight_layout()
    fig.savefig(BUILD / f"option_a_{name}.png", dpi=72)


def sink():
    """option_a_sink.sp: the sink's own delay at the critical case's bias"""
    run = BUILD / "sink"
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit", run / ".spiceinit")
    shutil.copy(HERE / "option_a_sink.sp", run / "option_a_sink.sp")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    with open(run / "option_a_sink.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "option_a_sink.sp"], cwd=run, env=env,
                            stdout=log, stderr=subprocess.STDOUT).returncode
    text = (run / "option_a_sink.log").read_text(errors="replace")
    found = re.findall(r"^((?:delay|gm|ph1m)_\S+)\s*=\s*(\S+)", text, re.M)
    return [f"sink (exit {rc}): " + ", ".join(f"{k} = {v}" for k, v in found)]


def main():
    names = sys.argv[1:] or list(CASES) + ["sink"]
    BUILD.mkdir(parents=True, exist_ok=True)
    extra = sink() if "sink" in names else []
    names = [n for n in names if n != "sink"]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for name, rc, figures in pool.map(simulate, names):
            results[name] = (rc, figures)
            print(f"{name}: ngspice exit {rc}", flush=True)
    lines = ["# option (a) runs", "", "| case | " + " | ".join(KEYS) + " |",
             "|---" * (len(KEYS) + 1) + "|"]
    for name in names:
        rc, fig = results[name]
        cells = [",".join(fig.get(k, ["-"])) for k in KEYS]
        lines.append(f"| {name} (exit {rc}) | " + " | ".join(cells) + " |")
    lines += [""] + extra
    (BUILD / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for name in names:
        if (BUILD / name / "option_a_tran.txt").exists():
            plot(name)


if __name__ == "__main__":
    main()
