#!/usr/bin/env python3
"""Crossings and stress records: runs their cases and writes docs/crossings.md and docs/stress.md

    records.py run PLAN            each case of PLAN by `signoff sim`, one after another, two
                                   ngspice processes at a time; a case that fails is kept
    records.py write PLAN COMMAND  the table of PLAN's last runs, into docs/PLAN.md

Each case is one bench at its corners, with its own --out folder under build/signoff/PLAN/. The
table is read from each run's folder (spec/BENCH/RUN/run.log and run.sp) and judged here against
the rows of the configuration that the case ran, so that every figure, not only the worst, gets
its pass or miss; a run that printed no figure is written with its first error line.
"""
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIGNOFF = "signoff/nanosense.toml"
CROSSING = "records/crossings.toml"

# crossings: name, what it crosses (records/crossings.toml holds the corners)
CROSSINGS = {
    "ss_cold_3v6": "ss MOS, -40 C, AVDD 3.6 V, passives wcs",
    "ff_hot_3v0": "ff MOS, 85 C, AVDD 3.0 V, passives bcs",
    "ff_wcs_27": "ff MOS, passives wcs, 27 C, 3.3 V",
    "ff_wcs_85": "ff MOS, passives wcs, 85 C, 3.3 V",
    "ss_bcs_27": "ss MOS, passives bcs, 27 C, 3.3 V",
    "ss_bcs_cold": "ss MOS, passives bcs, -40 C, 3.3 V",
}
# vdd and temperature that each run's deck must carry
CORNER_SUPPLY = {"ss_cold_3v6": (3.6, -40), "ff_hot_3v0": (3.0, 85), "ff_wcs_27": (3.3, 27),
                 "ff_wcs_85": (3.3, 85), "ss_bcs_27": (3.3, 27), "ss_bcs_cold": (3.3, -40),
                 "tt": (3.3, 27), "ss_cold": (3.0, -40), "ff_hot": (3.6, 85)}


class Case:
    """One `signoff sim` of one bench: its block, configuration, corners and conditions."""

    def __init__(self, name, block, bench, corners, config=CROSSING, at=(), samples=None, about=""):
        self.name, self.block, self.bench, self.corners = name, block, bench, corners
        self.config, self.at, self.samples, self.about = config, at, samples, about

    def command(self, plan):
        words = ["signoff", "sim", self.config, self.bench, "--corner", ",".join(self.corners)]
        for condition in self.at:
            words += ["--at", condition]
        if self.samples is not None:
            words += ["--samples", str(self.samples)]
        return words + ["-j", "2", "--out", f"build/signoff/{plan}/{self.name}"]


ALL = list(CROSSINGS)
# each block's shortest bench, cheapest first
PLANS = {
    "crossings": [
        Case("stab", "buffer", "stab", ALL),
        Case("dc", "core", "dc", ALL),
        Case("headroom", "core", "headroom", ALL, at=["code=0,63"]),
        Case("offset", "offset", "offset", ALL, samples=1),
        Case("selector", "core", "selector", ALL),
        Case("loops", "references and followers", "loops", ALL),
        Case("startup", "bias", "startup", ALL),
    ],
    "stress": [
        Case("dc_code", "code at either end", "dc", ["tt", "ss_cold", "ff_hot"], config=SIGNOFF,
             at=["code=0,63", "tank=1"]),
        Case("dc_trim", "trim at either end", "dc", ["tt", "ss_cold", "ff_hot"], config=SIGNOFF,
             at=["trim=0,63", "tank=1"]),
        Case("dc_negative", "inductor current -0.5 A", "dc", ["tt", "ss_cold"], config=SIGNOFF,
             at=["tank=1", "inegative=1"]),
        Case("ripple_r3", "R3: code 63, 10 ns dead time", "ripple", ["ss_cold", "ff_hot"], config=SIGNOFF,
             at=["tank=1", "codefix=63", "dead=10n"]),
        Case("ripple_negative", "inductor current -0.5 A", "ripple", ["tt", "ss_cold"], config=SIGNOFF,
             at=["tank=1", "iload=-0.5"]),
    ],
}


class RecordError(Exception):
    pass


# reading the configuration's rows

def rows_of(config, root=ROOT):
    """{figure: [(row, min, max, stretch)]} of a configuration and every file that it includes."""
    rows, seen, todo = {}, set(), [config]
    while todo:
        path = root / todo.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as problem:
            raise RecordError(f"{path.name}: {problem}") from None
        include = data.get("include", [])
        todo += [include] if isinstance(include, str) else include
        for spec in data.get("spec", []):
            rows.setdefault(spec["figure"], []).append(
                (spec["name"], spec.get("min"), spec.get("max"), bool(spec.get("stretch"))))
    if not rows:
        raise RecordError(f"{config} has no rows")
    return rows


def judge(value, low, high):
    """'pass' or 'miss' of one figure against a row's bounds (either may be None)."""
    if not math.isfinite(value):
        return "miss"
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "pass"


def bounds(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


# reading a run folder

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
STOP = re.compile(r"(?im)^.*(timestep too small|simulation\(s\) aborted|\berror\b|traceback|no such file"
                  r"|not a number|printed no|doAnalyses).*$")


def parse_log(text):
    """[(figure, value)] of every 'name = number' line, in order; a garbled number fails."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found.append((match[1], float(match[2])))
        except ValueError:
            raise RecordError(f"{match[1]} is {match[2]!r}, not a number") from None
    return found


def first_error(text):
    """The first line of a log that names why a run stopped, or None."""
    match = STOP.search(text)
    return match[0].strip()[:120] if match else None


def deck_supply(deck):
    """(vdd, temp) that a run's deck ends with: the last .param vdd and the .temp line."""
    vdd = re.findall(r"(?m)^\.param vdd=(\S+)", deck)
    temp = re.findall(r"(?m)^\.temp (\S+)", deck)
    if not vdd or not temp:
        raise RecordError("the deck sets no vdd or no .temp")
    return float(vdd[-1]), float(temp[-1])


def run_folders(out, bench):
    """{run name: folder} of one bench's runs under a case's --out folder."""
    folders = {path.name: path for path in sorted((out / "spec" / bench).glob("*")) if path.is_dir()}
    if not folders:
        raise RecordError(f"no runs of {bench} under {out}")
    return folders


def corner_of(run, corners):
    """The corner that a run folder's name starts with (the longest that fits)."""
    for corner in sorted(corners, key=len, reverse=True):
        if run == corner or run.startswith(corner + "_"):
            return corner, run[len(corner) + 1:]
    raise RecordError(f"run folder {run} names none of the corners {', '.join(corners)}")


def read_case(case, plan, root=ROOT):
    """[(corner, condition, figure, value or None, error or None)] of one case's runs; the deck's
    vdd and temperature must be the corner's."""
    out = root / "build" / "signoff" / plan / case.name
    found = []
    for run, folder in run_folders(out, case.bench).items():
        corner, condition = corner_of(run, case.corners)
        log = folder / "run.log"
        deck = folder / "run.sp"
        text = log.read_text(errors="replace") if log.exists() else ""
        if deck.exists() and corner in CORNER_SUPPLY:
            supply = deck_supply(deck.read_text(errors="replace"))
            if supply != CORNER_SUPPLY[corner]:
                raise RecordError(f"{run}: the deck runs at {supply[0]:g} V, {supply[1]:g} C, "
                                  f"not {corner}'s {CORNER_SUPPLY[corner][0]:g} V, {CORNER_SUPPLY[corner][1]:g} C")
        post = folder / "post.log"
        if post.exists():
            text += "\n" + post.read_text(errors="replace")
        figures = parse_log(text) if text else []
        if not figures:
            found.append((corner, condition, None, None, first_error(text) or "no figure printed"))
            continue
        for figure, value in figures:
            found.append((corner, condition, figure, value, None))
    return found


def table(plan, cases, command, commit, root=ROOT):
    """(markdown lines of the table, misses) for one plan's cases."""
    lines = ["| case | corner | condition | figure | value | row | limit | result |",
             "|---|---|---|---|---:|---|---|---|"]
    misses = []
    for case in cases:
        rows = rows_of(case.config, root)
        for corner, condition, figure, value, error in read_case(case, plan, root):
            where = condition.replace("_", " ") or "-"
            if error is not None:
                lines.append(f"| {case.name} | {corner} | {where} | - | - | - | - | error: {error.replace('|', '/')} |")
                misses.append(f"{case.name} at {corner} {where}: error")
                continue
            key = f"{case.bench}.{figure}"
            judged = [row for row in rows.get(key, []) if not row[3]]
            if not judged:
                lines.append(f"| {case.name} | {corner} | {where} | {figure} | {value:.4g} | - | - | printed |")
                continue
            for name, low, high, _ in judged:
                result = judge(value, low, high)
                if result == "miss":
                    misses.append(f"{case.name} at {corner} {where}: {name} {value:.4g}")
                lines.append(f"| {case.name} | {corner} | {where} | {figure} | {value:.4g} | {name} | "
                             f"{bounds(low, high)} | {result} |")
    return lines, misses


def commit_of():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise RecordError("no git commit to name") from None
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with changes to ip or benches" if dirty else "")


INTRO = {
    "crossings": ("Crossings", "Each block's shortest bench once at the corners where the specification's ranges cross: "
                  "slow and cold at the highest supply, fast and hot at the lowest, and the passives' corners "
                  "against the other MOS corner (records/crossings.toml, which includes the sign-off's own "
                  "configuration). Every figure is judged against its row's limit."),
    "stress": ("Stress", "The cases at the edges of the sensor's inputs: R3's dead time at code 63, the code and "
               "the trim at either end, and a negative inductor current. Every figure is judged against its "
               "row's limit where it has one; the others are printed."),
}


def markdown(plan, command, commit, root=ROOT):
    title, about = INTRO[plan]
    lines, misses = table(plan, PLANS[plan], command, commit, root)
    head = [f"# {title}", "", f"<!-- written by scripts/records.py from the run below; do not edit by hand -->", "",
            about, "", f"From `{command}` on commit {commit}, schematic.", ""]
    cases = ["| case | block or input | command |", "|---|---|---|"]
    for case in PLANS[plan]:
        cases.append(f"| {case.name} | {case.block} | `{' '.join(case.command(plan))}` |")
    tail = ["", "Misses: " + ("; ".join(misses) if misses else "none") + "."]
    return "\n".join(head + cases + [""] + lines + tail) + "\n", misses


def run(plan):
    """Each case of the plan, one after another; a failed case is part of the record."""
    logs = ROOT / "build" / "records"
    logs.mkdir(parents=True, exist_ok=True)
    for case in PLANS[plan]:
        words = case.command(plan)
        print("records:", " ".join(words), flush=True)
        with open(logs / f"{plan}-{case.name}.log", "w") as log:
            done = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        print(f"records: {case.name} exit {done.returncode}", flush=True)


def main():
    args = sys.argv[1:]
    try:
        if len(args) == 2 and args[0] == "run" and args[1] in PLANS:
            run(args[1])
        elif len(args) == 3 and args[0] == "write" and args[1] in PLANS:
            text, misses = markdown(args[1], args[2], commit_of())
            (ROOT / "docs" / f"{args[1]}.md").write_text(text)
            print(f"records: wrote docs/{args[1]}.md, {len(misses)} misses")
        else:
            sys.exit("usage: records.py run PLAN | records.py write PLAN COMMAND (PLAN: crossings, stress)")
    except (OSError, RecordError) as problem:
        sys.exit(f"records: {problem}")


if __name__ == "__main__":
    main()
