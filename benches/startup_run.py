"""startup_run: the AVDD ramps of benches/startup.sp, each ramp its own one-thread ngspice run, side
by side, and their settling times (`startup_run.py short` for the startup bench's 1 us and 10 us
ramps, `slow` for the 100 us and 1 ms ramps of the record outside CI)"""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError
from ngrun import simulate_together
from oprun import deck
from startup_post import figures

# ramp, first step, stop, largest step. vsense settles from about vsref with the filter's time
# constant, 20 us at tt and 32 us at ss_cold at code 13: 300 us covers 6.1 of them, to 2 mV, with
# room for the timing to see that it has stopped. The 10 us ramp steps at most 250 ns: at 500 ns
# it stopped at ss_cold with 'timestep too small' on string A's isolbox diode, 6.0 us in, with
# AVDD at 1.8 V (docs/failures.md, the bias on rhigh alone). The slow ramps time the bias alone.
RAMPS = {"short": [("1u", "50n", "300u", "500n"), ("10u", "50n", "310u", "250n")],
         "slow": [("100u", "200n", "200u", "4u"), ("1m", "2u", "1.2m", "24u")]}

# each run's waveform files, and the name that the timing reads for ramp R
WAVES = [("bias.txt", "ramp_{}.txt"), ("ref.txt", "ref_{}.txt"), ("vsense.txt", "vsense_{}.txt")]


def runs(kind, header, netlist, text, folder):
    """(deck, folder, name) of each ramp of this kind, each in a folder of its own."""
    if kind not in RAMPS:
        raise MeasureError(f"ramps '{kind}' are neither short nor slow")
    return [(deck(header, netlist, text, f"startup, {ramp} ramp",
                  [f".param ramp={ramp} tstep={step} tstop={stop} tmax={largest}"]),
             folder / f"ramp_{ramp}", "startup") for ramp, step, stop, largest in RAMPS[kind]]


def collect(kind, folder):
    """Each ramp's waveforms moved up into the bench's folder under that ramp's names."""
    for ramp, *_ in RAMPS[kind]:
        for wave, name in WAVES:
            source = folder / f"ramp_{ramp}" / wave
            if not source.exists():
                raise MeasureError(f"the {ramp} ramp wrote no {wave}")
            source.replace(folder / name.format(ramp))


def main():
    try:
        kind = sys.argv[1] if len(sys.argv) == 2 else ""
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        jobs = runs(kind, header, netlist, (ROOT / "benches" / "startup.sp").read_text(), folder)
        failed = [str(job[1] / "startup.log") for job, out in zip(jobs, simulate_together(jobs)) if out is None]
        if failed:
            raise MeasureError(f"ngspice failed; see {', '.join(failed)}")
        collect(kind, folder)
        found = figures(folder, kind)
    except (KeyError, OSError, MeasureError) as problem:
        sys.exit(f"startup_run: {problem}")
    for figure, value in found:
        print(f"{figure} = {value:.3f}")


if __name__ == "__main__":
    main()
