"""ngspice runs of the command benches: KLU first, SPARSE where KLU finds no operating point"""
import pathlib
import re
import subprocess
import sys

from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent

FAILED = re.compile(r"(?m)^Error|simulation\(s\) aborted|DC solution failed|[Tt]imestep too small")

SPARSE = f"""* again on SPARSE, after KLU found no operating point
.option sparse
.include {ROOT}/benches/nodeset_sparse.inc
"""


def simulate(deck, folder, name):
    """ngspice on one deck in the run's folder: its output, or None if it failed."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    # a point whose op fails must not pass on the last point's plot: any aborted analysis fails
    if done.returncode != 0 or re.search(FAILED, done.stdout + done.stderr):
        return None
    return done.stdout


def simulate_together(jobs):
    """ngspice on several decks side by side, one thread each, each (deck, folder, name) in its own
    folder with its log there: their outputs in order, None for each that failed."""
    started = []
    for deck, folder, name in jobs:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.sp").write_text(deck)
        log = open(folder / f"{name}.log", "w")
        started.append((subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                         stderr=subprocess.STDOUT, text=True), log, folder, name))
    outputs = []
    for process, log, folder, name in started:
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text()
        outputs.append(None if process.returncode != 0 or re.search(FAILED, text) else text)
    return outputs


def with_sparse(deck):
    """The same deck on ngspice's SPARSE solver, with the guesses that only SPARSE takes (KLU stops
    with 'out of memory' on a guess at a node that only resistors reach): the option goes after the
    header's, before .control."""
    if deck.count("\n.control\n") != 1:
        raise MeasureError("deck has no single .control section")
    return deck.replace("\n.control\n", f"\n{SPARSE}.control\n")


def run(deck, folder, name, bench):
    """ngspice on KLU, the configuration's solver. Where Newton misses a mismatch sample's operating
    point, ngspice falls back to gmin stepping, and there KLU can end in NaN or a failed transient op
    where SPARSE solves (1 of 160 trim runs, 3 of 360 offset samples); such a deck is run once more on
    SPARSE, and the log says so."""
    output = simulate(deck, folder, name)
    if output is None and "Using KLU" in (folder / f"{name}.log").read_text():
        print(f"{bench}: {name}: no operating point on KLU (see {name}.log); run again on SPARSE", file=sys.stderr)
        output = simulate(with_sparse(deck), folder, f"{name}_sparse")
        name = f"{name}_sparse"
    if output is None:
        raise MeasureError(f"ngspice failed on {folder / name}.sp; see {name}.log")
    return output
