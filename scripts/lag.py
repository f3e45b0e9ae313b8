#!/usr/bin/env python3
"""Lag table: the sensor's excess lag and gain shelf at 1 MHz, and the parts they come from

AC of H = (v(vsense) - v(vsref)) / (v(sw) - v(vo)) with the sources of benches/tau.sp (the small
signal across sw and vo through 0.1 Ohm, vo held by the 1.2 V rail through 5 mOhm, no tank). From
each run's own -45 degree point tau = 1/(2 pi f45) and H_ideal = 4/(1 + s tau); then

    lag_ns    = -(arg H(1 MHz) - arg H_ideal(1 MHz)) / (2 pi 1 MHz)
    shelf_pct = 100 (|H/H_ideal|(1 MHz) / |H/H_ideal|(100 Hz) - 1)

so the filter's own pole is taken out and only the excess remains.

Whole sensor: the lowest and highest code of each group of eight, both ranges, at tt, ss_cold
and ff_hot, from ip/ as it is. Split, at the corners of --split-corners (tt unless told): the
same runs on diagnostic copies of the netlist under build/lag/netlist/, each with one part's
capacitance or delay taken out by ideal elements; a part's share is lag(whole) - lag(without it),
and a part whose share moves otherwise than the lead's over the corners is one the lead can't
cancel everywhere.

Plain ngspice decks in build/lag/DECK/, one folder a deck and at most two ngspice processes at
once; a deck runs many cases by alterparam and reset, each case its own operating point from
benches/nodeset.inc. A case that ngspice stopped is kept, with its first error line. Writes
build/lag/results.csv and docs/lag.md; exits non-zero when a deck can't be written or a result
can't be read.
"""
import argparse
import cmath
import concurrent.futures
import csv
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "lag"
DOC = ROOT / "docs" / "lag.md"
CELLS = ["ns_dec3", "ns_shift", "ns_range", "ns_bias", "ns_vref", "ns_core", "ns_div", "ns_cap",
         "ns_buf", "nanosense"]
# process, resistor and capacitor section, temperature, supply: the sign-off's corners
CORNERS = {"tt": ("tt", "typ", 27, 3.3), "ss_cold": ("ss", "wcs", -40, 3.0),
           "ff_hot": ("ff", "bcs", 85, 3.6)}
CODES = [code for group in range(8) for code in (8 * group, 8 * group + 7)]
SPLIT_CASES = [(0, 7), (0, 15), (0, 31), (0, 48), (0, 63), (1, 48)]
VRAIL, TRIM = 1.2, 32
F_LAG, F_REF = 1e6, 100.0
SWEEP = "ac dec 20 100 2meg"
JOBS = 2
# lines that mean ngspice stopped a case (a stepping warning that then converges is not one)
FATAL = re.compile(r"error|aborted|timestep too small|no convergence|transient op",
                   re.IGNORECASE)


class LagError(Exception):
    pass


def log(message):
    print(f"lag: {message}", file=sys.stderr, flush=True)


# --- the arithmetic ----------------------------------------------------------------------------

def unwrapped_phase(h):
    """arg h along the sweep, without 2 pi jumps."""
    phase = [cmath.phase(h[0])]
    for value in h[1:]:
        step = cmath.phase(value) - phase[-1]
        phase.append(phase[-1] + step - 2 * math.pi * round(step / (2 * math.pi)))
    return phase


def at_frequency(freq, values, f):
    """values interpolated linearly in log f; f must lie in the sweep."""
    if not freq[0] <= f <= freq[-1] * (1 + 1e-9):
        raise LagError(f"{f:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    for i in range(1, len(freq)):
        if f <= freq[i] * (1 + 1e-9):
            share = (math.log(f) - math.log(freq[i - 1])) / (math.log(freq[i]) - math.log(freq[i - 1]))
            return values[i - 1] + min(share, 1.0) * (values[i] - values[i - 1])
    raise LagError(f"{f:g} Hz not found in the sweep")


def lag_and_shelf(freq, h, f_lag=F_LAG, f_ref=F_REF):
    """(tau in s, lag in ns, shelf in %) of a transfer h sampled at increasing frequencies freq."""
    if len(freq) != len(h) or len(freq) < 3:
        raise LagError(f"{len(freq)} frequencies and {len(h)} values")
    if not all(math.isfinite(f) and f > 0 for f in freq) or \
            any(b <= a for a, b in zip(freq, freq[1:])):
        raise LagError("the frequencies are not positive and increasing")
    if not all(math.isfinite(v.real) and math.isfinite(v.imag) and v != 0 for v in h):
        raise LagError("the transfer holds a zero, infinite or undefined value")
    phase = unwrapped_phase(h)
    if abs(phase[0]) >= math.pi / 4:
        raise LagError(f"the transfer starts at {math.degrees(phase[0]):.1f} degrees, not near 0")
    log_f = [math.log(f) for f in freq]
    f45 = None
    for i in range(1, len(freq)):
        if phase[i - 1] > -math.pi / 4 >= phase[i]:
            share = (-math.pi / 4 - phase[i - 1]) / (phase[i] - phase[i - 1])
            f45 = math.exp(log_f[i - 1] + share * (log_f[i] - log_f[i - 1]))
            break
    if f45 is None:
        raise LagError("no -45 degree point in the sweep")
    tau = 1 / (2 * math.pi * f45)
    log_mag = [math.log(abs(v)) for v in h]

    def excess(f):
        """log|H/H_ideal| and arg(H/H_ideal) at f (the ideal's gain of 4 cancels in the shelf)."""
        wt = 2 * math.pi * f * tau
        return (at_frequency(freq, log_mag, f) - math.log(4 / math.hypot(1, wt)),
                at_frequency(freq, phase, f) + math.atan(wt))

    mag_lag, arg_lag = excess(f_lag)
    mag_ref, _ = excess(f_ref)
    lag_ns = -arg_lag / (2 * math.pi * f_lag) * 1e9
    shelf_pct = 100 * (math.exp(mag_lag - mag_ref) - 1)
    return tau, lag_ns, shelf_pct


def read_transfer(text):
    """(freq, h) from ngspice's wrdata of one complex vector: a header, then frequency, real and
    imaginary part a line."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0][0] != "frequency":
        raise LagError("no wrdata header")
    freq, h = [], []
    for words in lines[1:]:
        if len(words) != 3:
            raise LagError(f"garbled line: {' '.join(words)!r}")
        try:
            f, re_h, im_h = (float(w) for w in words)
        except ValueError:
            raise LagError(f"garbled line: {' '.join(words)!r}") from None
        freq.append(f)
        h.append(complex(re_h, im_h))
    return freq, h


def case_outcome(text, case_id, data):
    """(tau, lag, shelf) of one case from its part of the ngspice log and its wrdata text (None
    when none was written); a stopped case raises LagError with its first error line."""
    begin, end = f"lag_begin {case_id}", f"lag_end {case_id}"
    lines = text.splitlines()
    try:
        first = lines.index(begin)
    except ValueError:
        raise LagError("ngspice ended before this case") from None
    section = []
    for line in lines[first + 1:]:
        if line.strip() == end:
            break
        section.append(line)
    else:
        section.append(None)
    for line in section:
        if line is not None and FATAL.search(line):
            raise LagError(line.strip())
    if section and section[-1] is None:
        raise LagError("ngspice ended inside this case")
    if data is None:
        raise LagError("no transfer written")
    return lag_and_shelf(*read_transfer(data))


# --- diagnostic copies of the netlist ---------------------------------------------------------

def replace_once(text, pattern, new, what):
    hits = re.findall(pattern, text, flags=re.MULTILINE)
    if len(hits) != 1:
        raise LagError(f"{what}: {len(hits)} matches of {pattern!r}, one expected")
    return re.sub(pattern, new, text, flags=re.MULTILINE)


def drop_lines(text, pattern, count, what):
    kept = [line for line in text.splitlines() if not re.match(pattern, line)]
    if len(text.splitlines()) - len(kept) != count:
        raise LagError(f"{what}: {len(text.splitlines()) - len(kept)} lines match {pattern!r}, "
                       f"{count} expected")
    return "\n".join(kept) + "\n"


def subckt_block(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}\n", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise LagError(f"no subcircuit {name}")
    return match[0]


def before_ends(text, cell, lines, what):
    """Lines added at the end of a cell's subcircuit."""
    return replace_once(text, rf"^\.ends {cell}$", "\n".join(lines) + f"\n.ends {cell}", what)


def string_a(cells, code=None):
    """String A without its rhigh's capacitance (the kit's rhigh takes its area a and perimeter
    p as instance parameters, and r3_cmc has no switch of its own); with a code, also without
    the switches that the code leaves off or that join unselected groups."""
    core = cells["ns_core"]
    core = replace_once(core, r"^(xstr_a .*) ns_core_string1$", r"\1 ns_core_string1_lag", "string A")
    block = subckt_block(core, "ns_core_string1").replace("ns_core_string1", "ns_core_string1_lag")
    resistors = len(re.findall(r"^xr\w+ .* rhigh .*$", block, flags=re.MULTILINE))
    if resistors != 71:
        raise LagError(f"string A: {resistors} rhigh segments, 71 expected")
    block = re.sub(r"^(xr\w+ .* rhigh .*)$", r"\1 a=0 p=0", block, flags=re.MULTILINE)
    if code is not None:
        block = drop_lines(block, rf"xmt(?!{code} )\d+ ", 63, "string A's tap switches")
        block = drop_lines(block, rf"xmg(?!{code // 8} )\d+ ", 7, "string A's group switches")
    cells["ns_core"] = core + "\n* diagnostic copy of string A\n" + block
    return cells


def followers(cells, code=None):
    """The followers' 1 pF compensation capacitors removed."""
    cells["ns_core"] = drop_lines(cells["ns_core"], r"xcy_[abcd] ", 4, "follower capacitors")
    return cells


def ac_short(node, into, gain):
    """node held at AC ground by 1 F (open at DC, so the operating point stays), and the current
    that the 1 F carries passed on into `into` by a CCCS."""
    return [f"cac_{node} {node} {node}_ac 1", f"vac_{node} {node}_ac avss 0",
            f"fac_{node} {into} vac_{node} {gain}"]


def mirror(cells, code=None):
    """The output mirror ideal at AC: pin held, its current copied into iout."""
    cells["ns_core"] = before_ends(cells["ns_core"], "ns_core",
                                   ["* diagnostic: ideal output mirror at AC"]
                                   + ac_short("pin", "iout avdd", 1), "mirror")
    return cells


def mirror_bypass(cells, code=None):
    """The output mirror's source bypass ideal: 1 F on each source node."""
    cells["ns_core"] = before_ends(cells["ns_core"], "ns_core",
                                   ["* diagnostic: ideal source bypass of the output mirror",
                                    "cac_q1 q1 avss 1", "cac_q2 q2 avss 1"], "mirror bypass")
    return cells


def cascodes(cells, code=None):
    """The four NMOS copy cascodes ideal at AC: each source node held, its current passed to the
    cascode's drain."""
    lines = ["* diagnostic: ideal copy cascodes at AC"]
    for node, drain in (("ca", "pin"), ("cb", "iout"), ("cc", "iout"), ("cd", "pin")):
        if not re.search(rf"^xmc_{node[1]} {drain} vcn {node} avss ", cells["ns_core"], re.MULTILINE):
            raise LagError(f"cascodes: no xmc_{node[1]} from {drain} to {node}")
        lines += ac_short(node, f"{drain} avss", -1)
    cells["ns_core"] = before_ends(cells["ns_core"], "ns_core", lines, "cascodes")
    return cells


def divider(cells, code=None):
    """ns_div ideal in range 1: iout held at vc, a quarter of its current into vc; the rest goes
    to avss, as ns_div's C_b takes it at the switching frequency (returned into vsense it would
    meet the buffer's output impedance, which ns_div avoids)."""
    subckt_block(cells["ns_div"], "ns_div")
    cells["ns_div"] = "\n".join([
        "* ns_div: diagnostic ideal divider of range 1",
        ".subckt ns_div avdd avss iout vc vsense rn rp",
        "ediv iout_h avss vc avss 1", "vdiv iout iout_h 0",
        "fdiv avss vc vdiv 0.25", ".ends ns_div"]) + "\n"
    return cells


def buffer(cells, code=None):
    """ns_buf as a unity-gain VCVS; its bias diodes stay as the load of ib_buf."""
    diodes = re.findall(r"^xbias_\d .*$", subckt_block(cells["ns_buf"], "ns_buf"), re.MULTILINE)
    if len(diodes) != 2:
        raise LagError(f"buffer: {len(diodes)} bias diodes, 2 expected")
    cells["ns_buf"] = "\n".join(["* ns_buf: diagnostic ideal buffer",
                                 ".subckt ns_buf avdd avss inp inn out ib"] + diodes
                                + ["ebuf out avss inp avss 1", ".ends ns_buf"]) + "\n"
    return cells


# name: (row label, edits, per code, ranges, nodeset prefixes the edits remove)
PARTS = {
    "string_a_r": ("string A, rhigh's capacitance (a = p = 0)", [string_a], False, (0, 1), ()),
    "string_a": ("string A, rhigh's capacitance and the off switches", ["string_a_path"], True,
                 (0, 1), ()),
    "followers": ("followers' compensation xcy_a to xcy_d", [followers], False, (0, 1), ()),
    "mirror": ("output mirror, ideal at AC", [mirror], False, (0, 1), ()),
    "mirror_bypass": ("output mirror's source bypass, ideal (1 F)", [mirror_bypass], False,
                      (0, 1), ()),
    "cascodes": ("copy cascodes xmc_a to xmc_d, ideal at AC", [cascodes], False, (0, 1), ()),
    "ns_div": ("ns_div, ideal divider", [divider], False, (1,), ("xdut.xdiv.",)),
    "buffer": ("ns_buf, ideal unity-gain VCVS", [buffer], False, (0, 1), ("xdut.xbuf.",)),
    "all": ("all of these at once", ["string_a_path", followers, mirror, cascodes, divider, buffer],
            True, (0, 1), ("xdut.xdiv.", "xdut.xbuf.")),
}


def edited_cells(cells, part, rng, code):
    """The cell texts with a part's edits (ns_div's only in range 1)."""
    cells = dict(cells)
    for edit in PARTS[part][1]:
        if edit == "string_a_path":
            cells = string_a(cells, code)
        elif edit is divider and rng == 0 and part == "all":
            continue
        else:
            cells = edit(cells, code)
    return cells


def pruned_nodeset(text, prefixes):
    """The nodeset without the nodes inside replaced cells."""
    return "\n".join(line for line in text.splitlines()
                     if not any(line.startswith(f"+ v({p}") for p in prefixes)) + "\n"


# --- decks ------------------------------------------------------------------------------------

def kit():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root if (root / "libs.tech").is_dir() else root / "ihp-sg13g2"


def spice_options():
    """The project's simulator options, as signoff passes them to every bench."""
    options = tomllib.loads((ROOT / "signoff" / "nanosense.toml").read_text())["spice"]["options"]
    return f".option {options}"


def tau_circuit():
    """The circuit lines of benches/tau.sp: its sources, the instance and the saves."""
    text = (ROOT / "benches" / "tau.sp").read_text()
    lines = text.split(".control")[0].splitlines()[1:]
    lines = [line for line in lines if not re.match(r"\s*\.(include|param|end)\b", line, re.I)]
    names = {line.split()[0] for line in lines if line.strip() and not line.startswith("*")}
    for needed in ("vrail", "rrail", "vin", "rin", "xdut", "vdd"):
        if needed not in names:
            raise LagError(f"benches/tau.sp has no {needed}")
    return "\n".join(lines)


def case_id(part, corner, rng, code):
    return f"{part}_{corner}_r{rng}_c{code}"


def write_deck(folder, title, corner, includes, nodeset, cases):
    """A deck of the tau bench's circuit that runs each (id, range, code) case in turn."""
    process, res, temp, vdd = CORNERS[corner]
    models = kit() / "libs.tech" / "ngspice" / "models"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "nodeset.inc").write_text(nodeset)
    rng0, code0 = cases[0][1:]
    deck = [title, f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{res}", f".lib {models}/cornerCAP.lib cap_{res}",
            f".lib {models}/cornerDIO.lib dio_{process}", spice_options(), f".temp {temp}"]
    deck += [f".include {path}" for path in includes]
    deck += [f".include {ROOT}/benches/pins.inc", ".include nodeset.inc",
             f".param vdd={vdd} range={rng0} vrail={VRAIL}", f".param code={code0} trim={TRIM}",
             tau_circuit(), "", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames"]
    for ident, rng, code in cases:
        deck += [f"alterparam range = {rng}", f"alterparam code = {code}", "reset",
                 f"echo lag_begin {ident}", SWEEP,
                 "let h = (v(vsense) - v(vsref)) / v(sw, vo)", f"wrdata {ident}.txt h",
                 f"echo lag_end {ident}", "destroy all"]
    deck += [".endc", ".end"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")


def plan(corners, split):
    """The decks: (name, corner, part or None, [(id, range, code)]), typical first; split is
    the corners whose parts are run."""
    decks = []
    for corner in corners:
        for rng in (0, 1):
            decks.append((f"whole_{corner}_r{rng}", corner, None,
                          [(case_id("whole", corner, rng, code), rng, code) for code in CODES]))
        if corner not in split:
            continue
        for part, (_, _, per_code, ranges, _) in PARTS.items():
            cases = [(case_id(part, corner, rng, code), rng, code) for rng, code in SPLIT_CASES
                     if rng in ranges]
            if per_code:
                decks += [(case[0], corner, part, [case]) for case in cases]
            else:
                decks.append((f"{part}_{corner}", corner, part, cases))
    return decks


def prepare(deck, cells, nodeset):
    """Writes a deck's folder, and its copy of the netlist when it has a part."""
    name, corner, part, cases = deck
    if part is None:
        includes = [ROOT / "ip" / f"{cell}.spice" for cell in CELLS]
        title = f"lag: whole sensor, {corner}"
    else:
        rng, code = cases[0][1:]
        copy = edited_cells(cells, part, rng, code if PARTS[part][2] else None)
        netlist = OUT / "netlist" / f"{name}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(f"* {name}: diagnostic copy of ip/, written by scripts/lag.py; "
                           "ideal elements the product never has\n"
                           + "\n".join(copy[cell] for cell in CELLS))
        includes = [netlist]
        nodeset = pruned_nodeset(nodeset, PARTS[part][4])
        title = f"lag: without {PARTS[part][0]}, {corner}"
    write_deck(OUT / name, title, corner, includes, nodeset, cases)


RUNNING = {}


def run_deck(deck):
    """Runs a deck's ngspice; returns {case id: (tau, lag, shelf) or the failure's text}."""
    name, _, _, cases = deck
    folder = OUT / name
    start = time.monotonic()
    log(f"{name}: {len(cases)} cases started")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit().parent))
    with open(folder / "ngspice.log", "w") as out:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, env=env)
        RUNNING[process.pid] = process
        code = process.wait()
        del RUNNING[process.pid]
    text = (folder / "ngspice.log").read_text(errors="replace")
    results = {}
    for ident, _, _ in cases:
        data = folder / f"{ident}.txt"
        try:
            results[ident] = case_outcome(text, ident,
                                          data.read_text() if data.exists() else None)
        except LagError as problem:
            results[ident] = f"failed: {problem}" + (f" (ngspice exit {code})" if code else "")
    failed = sum(isinstance(r, str) for r in results.values())
    log(f"{name}: done in {time.monotonic() - start:.0f} s, {failed} failed")
    return results


# --- the record -------------------------------------------------------------------------------

def circuit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"commit {head}" + (" with changes to ip/ or benches/" if dirty else "")


def cell(result, digits=1, sign=False):
    if isinstance(result, str):
        return result
    return f"{result:+.{digits}f}" if sign else f"{result:.{digits}f}"


def write_results(results, path):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["case", "tau_us", "lag_ns", "shelf_pct", "status"])
        for ident, result in sorted(results.items()):
            if isinstance(result, str):
                writer.writerow([ident, "", "", "", result])
            else:
                tau, lag, shelf = result
                writer.writerow([ident, f"{tau * 1e6:.4f}", f"{lag:.3f}", f"{shelf:.3f}", "ok"])


def whole_table(results, corners):
    head = "| code | " + " | ".join(f"{c}, range {r}" for c in corners for r in (0, 1)) + " |"
    out = [head, "|---:|" + "---:|" * (2 * len(corners))]
    for code in CODES:
        row = []
        for corner in corners:
            for rng in (0, 1):
                result = results[case_id("whole", corner, rng, code)]
                row.append(result if isinstance(result, str)
                           else f"{result[1]:.1f} ns, {result[2]:+.1f} %")
        out.append(f"| {code} | " + " | ".join(row) + " |")
    return out


def split_table(results, corner="tt"):
    """Each part's share of the lag and of the shelf, per case, at one corner."""
    columns = [f"code {code}, range {rng}" for rng, code in SPLIT_CASES]
    out = ["| part taken out | " + " | ".join(columns) + " |", "|---|" + "---:|" * len(columns)]
    whole = [results[case_id("whole", corner, rng, code)] for rng, code in SPLIT_CASES]
    out.append("| none: the whole sensor's lag and shelf | " + " | ".join(
        w if isinstance(w, str) else f"{w[1]:.1f} ns, {w[2]:+.1f} %" for w in whole) + " |")
    for part, (label, _, _, ranges, _) in PARTS.items():
        row = []
        for (rng, code), w in zip(SPLIT_CASES, whole):
            if rng not in ranges:
                row.append("")
                continue
            result = results[case_id(part, corner, rng, code)]
            if isinstance(result, str):
                row.append(result)
            elif isinstance(w, str):
                row.append("no whole")
            elif part == "all":
                row.append(f"{result[1]:.1f} ns, {result[2]:+.1f} % left")
            else:
                row.append(f"{w[1] - result[1]:+.1f} ns, {w[2] - result[2]:+.1f} %")
        out.append(f"| {label} | " + " | ".join(row) + " |")
    return out


def summary(results, corners):
    """A sentence of the run's own figures."""
    parts = []
    for corner in corners:
        for rng in (0, 1):
            lags = [results[case_id("whole", corner, rng, code)] for code in CODES]
            good = [r[1] for r in lags if not isinstance(r, str)]
            failed = len(lags) - len(good)
            if good:
                parts.append(f"{min(good):.0f} to {max(good):.0f} ns in range {rng} at {corner}"
                             + (f" ({failed} cases failed)" if failed else ""))
            else:
                parts.append(f"no case in range {rng} at {corner}")
    return "; ".join(parts)


def largest_shares(results, rng=0, code=48, count=3):
    """The largest lag shares at one case, as a phrase."""
    whole = results[case_id("whole", "tt", rng, code)]
    if isinstance(whole, str):
        return ""
    shares = []
    for part, (label, *_rest) in PARTS.items():
        result = results.get(case_id(part, "tt", rng, code))
        if part not in ("all", "string_a_r") and result is not None and not isinstance(result, str):
            shares.append((whole[1] - result[1], label.split(",")[0] if part != "string_a"
                           else "string A with its selector's off switches"))
    shares.sort(reverse=True)
    return (f" At code {code} in range {rng} the largest shares are "
            + ", ".join(f"{name} {share:.1f} ns" for share, name in shares[:count]) + ".")


def document(results, corners, split, wall):
    lines = ["# Lag of the sensor at 1 MHz", "",
             "<!-- written by scripts/lag.py from the run below; do not edit by hand -->", "",
             "The excess lag from sw to vsense at 1 MHz and the gain shelf, on the schematic "
             f"({circuit_name()}), from `make lag`. Each case is an AC run of "
             "(v(vsense) - v(vsref)) / (v(sw) - v(vo)) with the tau bench's sources (no tank, "
             f"{VRAIL} V rail, trim {TRIM}); tau is read at the run's own -45 degree point, "
             "and the lag is the phase of H against 4/(1 + s·tau) at 1 MHz over 2·pi·1 MHz, the "
             "shelf |H/H_ideal| at 1 MHz against 100 Hz. A lag before the 40 pF integrator costs "
             "about 0.29 % of the ripple's peak-to-peak per ns at duty 0.69, against a budget of "
             f"7 ns from sw to vsense. The lag runs {summary(results, corners)}."
             + (largest_shares(results) if "tt" in split else "")
             + " A case that ngspice stopped is written with its first error line. You rerun "
             "it with `make lag`; the decks, their logs and the netlist copies stay in "
             "build/lag/.", "",
             "## Whole sensor", "", "Lag and shelf at 1 MHz, the lowest and highest code of "
             "each group of eight:", ""]
    lines += whole_table(results, corners)
    for number, corner in enumerate(split):
        lines += ["", f"## Parts, at {corner}", ""]
        if number:
            lines += [f"The same diagnostic copies at {corner}.", ""]
            lines += split_table(results, corner)
            continue
        lines += [
                  "Each row is the same run on a diagnostic copy of the netlist (build/lag/netlist/) "
                  "with one part's capacitance or delay taken out by ideal elements, which the "
                  "product never has: an element held at AC ground by 1 F (open at DC, so the "
                  "operating point stays) with its current passed on by a current-controlled "
                  "source, ideal capacitors, or a VCVS. A cell is the part's share, "
                  "lag(whole) - lag(without it) and the same for the shelf; the last row is what "
                  "is left with all the parts out at once (the source bypass row aside). The "
                  "shares need not add up: the parts load one another.", ""]
        lines += split_table(results, corner)
    count = sum(len(d[3]) for d in plan(corners, split))
    lines += ["", f"{count} cases in {len(plan(corners, split))} ngspice decks, "
              f"{wall / 60:.1f} min on {JOBS} processes; per-case figures and tau in "
              "build/lag/results.csv."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="comma-separated corners (default: all three)")
    parser.add_argument("--no-split", action="store_true", help="the whole sensor only")
    parser.add_argument("--split-corners", default="tt",
                        help="comma-separated corners whose parts are run (default: tt)")
    parser.add_argument("--doc", type=pathlib.Path, default=DOC)
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    if any(c not in CORNERS for c in corners):
        parser.error(f"corners are {', '.join(CORNERS)}")
    split = [] if args.no_split else [c for c in CORNERS
                                      if c in args.split_corners.split(",") and c in corners]
    if any(c not in CORNERS for c in args.split_corners.split(",")):
        parser.error(f"corners are {', '.join(CORNERS)}")
    start = time.monotonic()
    try:
        cells = {cell: (ROOT / "ip" / f"{cell}.spice").read_text() for cell in CELLS}
        nodeset = (ROOT / "benches" / "nodeset.inc").read_text()
        decks = plan(corners, split)
        OUT.mkdir(parents=True, exist_ok=True)
        for deck in decks:
            prepare(deck, cells, nodeset)
        log(f"{sum(len(d[3]) for d in decks)} cases in {len(decks)} decks, {JOBS} at once")
        results = {}
        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            for done in pool.map(run_deck, decks):
                results.update(done)
        write_results(results, OUT / "results.csv")
        text = document(results, corners, split, time.monotonic() - start)
    except (LagError, OSError, KeyError) as problem:
        for process in list(RUNNING.values()):
            process.terminate()
        print(f"lag: FAILED: {problem}", file=sys.stderr)
        return 1
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
