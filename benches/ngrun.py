"""ngspice runs of the command benches: KLU first, SPARSE where KLU finds no operating point"""
import fcntl
import hashlib
import os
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


INCLUDE = re.compile(r"(?m)^\.include\s+\"?([^\"\s]+)\"?\s*$")


def inputs(deck):
    """The deck's text and the text of every file it includes from the project, which together
    decide its output."""
    parts = [deck]
    for name in INCLUDE.findall(deck):
        path = pathlib.Path(name)
        if path.is_absolute() and ROOT in path.parents:
            parts.append(path.read_text())
    return "\0".join(parts)


def shared(deck, folder, name, bench, store):
    """run(), but a deck whose text and included files equal one that another run of the same
    sign-off has solved takes that output (the trim search at 27 C, typical, is one for every corner
    and rail). store is a folder of that sign-off run's own, emptied with it; the first run of a deck
    holds its lock while it solves, and the others wait for its output."""
    key = hashlib.sha256(inputs(deck).encode()).hexdigest()[:20]
    store.mkdir(parents=True, exist_ok=True)
    kept = store / f"{key}.out"
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists():
            (folder / f"{name}.sp").write_text(deck)
            (folder / f"{name}.log").write_text(f"* the output of the same deck, solved by another run: {kept}\n")
            return kept.read_text()
        output = run(deck, folder, name, bench)
        temporary = store / f"{key}.{os.getpid()}.part"
        temporary.write_text(output)
        os.replace(temporary, kept)
        return output
