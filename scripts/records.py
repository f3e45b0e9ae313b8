#!/usr/bin/env python3
"""Crossings and stress records: runs their cases and writes docs/crossings.md and docs/stress.md

    records.py run PLAN [CASE...]  each case of PLAN (or those named) by `signoff sim`, one after
                                   another, two ngspice processes at a time; a case that fails is kept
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

    def __init__(self, name, block, bench, corners, config=CROSSING, at=(), samples=None, unjudged=None):
        self.name, self.block, self.bench, self.corners = name, block, bench, corners
        self.config, self.at, self.samples = config, at, samples
        # {figure: why its row does not apply to this case}
        self.unjudged = unjudged or {}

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
        # no mismatch sample: the row's conditions by hand, as --samples 0 leaves its row out
        Case("offset", "offset", "offset", ALL, samples=0, at=["vrail=1.0,1.5", "range=0,1", "code=0,31,63"]),
        Case("selector", "core", "selector", ALL),
        Case("loops", "references and followers", "loops", ALL),
        Case("startup", "bias", "startup", ALL),
    ],
    "stress": [
        Case("dc_code", "code at either end", "dc", ["tt", "ss_cold", "ff_hot"], config=SIGNOFF,
             at=["code=0,63", "tank=1"]),
        Case("dc_trim", "trim at either end", "dc", ["tt", "ss_cold", "ff_hot"], config=SIGNOFF,
             at=["trim=0,63", "tank=1"]),
        Case("dc_negative", "inductor current -0.25 to -0.75 A", "dc", ["tt", "ff_hot"], config=SIGNOFF,
             at=["tank=1", "istep=-0.25"]),
        Case("ripple_r3", "R3: code 63, 10 ns dead time", "ripple", ["ss_cold", "ff_hot"], config=SIGNOFF,
             at=["tank=1", "codefix=63", "dead=1e-8"],
             unjudged={"err_pct": "code 63 is seven times tank 1's L/R, so its ripple is a seventh"}),
        Case("ripple_negative", "inductor current -0.5 A", "ripple", ["tt", "ff_hot"], config=SIGNOFF,
             at=["tank=1", "iload=-0.5"]),
    ],
}


class RecordError(Exception):
    pass


# reading the configuration's rows

def rows_of(config, root=ROOT):
    """{figure: [(row, min, max, stretch, corners or None)]} of a configuration and every file that it
    includes."""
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
                (spec["name"], spec.get("min"), spec.get("max"), bool(spec.get("stretch")), spec.get("corners")))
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
                  r"|not a number|printed no|doAnalyses|no gain is printed|timed out|time-out).*$")


def parse_log(text):
    """{figure: [values]} of every 'name = number' line; a garbled number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found.setdefault(match[1], []).append(float(match[2]))
        except ValueError:
            raise RecordError(f"{match[1]} is {match[2]!r}, not a number") from None
    return found


def first_error(text):
    """The first line of a log that names why a run stopped, or None."""
    match = STOP.search(text)
    return match[0].strip()[:90] if match else None


def deck_supply(deck):
    """(vdd, temp) that a run's deck ends with: the last .param vdd and the .temp line."""
    vdd = re.findall(r"(?m)^\.param vdd=(\S+)", deck)
    temp = re.findall(r"(?m)^\.temp (\S+)", deck)
    if not vdd or not temp:
        raise RecordError("the deck sets no vdd or no .temp")
    return float(vdd[-1]), float(temp[-1])


def corner_of(run, corners):
    """(corner, conditions) of a run folder's name: the longest corner that starts it, and the
    rest as 'name=value' pairs."""
    for corner in sorted(corners, key=len, reverse=True):
        if run == corner or run.startswith(corner + "_"):
            words = run[len(corner) + 1:].split("_") if run != corner else []
            pairs = [f"{words[i]}={words[i + 1]}" for i in range(0, len(words) - 1, 2)]
            if len(words) % 2:
                pairs.append(words[-1])
            return corner, " ".join(pairs)
    raise RecordError(f"run folder {run} names none of the corners {', '.join(corners)}")


def read_case(case, plan, expected, root=ROOT):
    """[(corner, conditions, figure, value or None, error or None)] of one case's runs. Every
    figure in expected must be printed by every run, or the run is written as an error with its
    first error line; the deck's vdd and temperature must be the corner's. A case with no run
    folder is an error from its signoff log; with no log either, or a run with no log, it fails."""
    out = root / "build" / "signoff" / plan / case.name
    runs = sorted(path for path in (out / "spec" / case.bench).glob("*") if path.is_dir())
    if not runs:
        log = root / "build" / "records" / f"{plan}-{case.name}.log"
        if not log.exists():
            raise RecordError(f"{case.name}: no runs under {out} and no log {log.name}")
        text = log.read_text(errors="replace")
        return [(",".join(case.corners), "", None, None, first_error(text) or "signoff made no run")]
    found = []
    for folder in runs:
        corner, conditions = corner_of(folder.name, case.corners)
        # a deck's run leaves run.log and run.sp; a command's, command.log and the header it included
        log = folder / "run.log" if (folder / "run.log").exists() else folder / "command.log"
        if not log.exists():
            raise RecordError(f"{folder.name}: no run.log or command.log")
        text = log.read_text(errors="replace")
        # a post script's figures (startup, loops) are in its own log
        if (folder / "post.log").exists():
            text += "\n" + (folder / "post.log").read_text(errors="replace")
        deck = folder / "run.sp" if (folder / "run.sp").exists() else folder / "header.spice"
        if not deck.exists():
            raise RecordError(f"{folder.name}: no run.sp or header.spice")
        if corner in CORNER_SUPPLY:
            supply = deck_supply(deck.read_text(errors="replace"))
            if supply != CORNER_SUPPLY[corner]:
                raise RecordError(f"{folder.name}: the deck runs at {supply[0]:g} V, {supply[1]:g} C, not "
                                  f"{corner}'s {CORNER_SUPPLY[corner][0]:g} V, {CORNER_SUPPLY[corner][1]:g} C")
        figures = parse_log(text)
        missing = sorted(expected - set(figures))
        if missing:
            found.append((corner, conditions, ", ".join(missing), None,
                          first_error(text) or "the run ended before printing it"))
        for figure, values in figures.items():
            for value in values:
                found.append((corner, conditions, figure, value, None))
    return found


def entries(plan, cases, root=ROOT):
    """(entries, misses) of one plan's cases: an entry is (case, corner, conditions, figure, value,
    row, limit, result), with result pass, miss, printed, 'not judged: why' or 'error: line'; the
    figures of the rows are judged, and the plan's own figures printed."""
    found, misses = [], []
    for case in cases:
        rows = rows_of(case.config, root)
        judged = {key[len(case.bench) + 1:]: [row for row in each if not row[3]]
                  for key, each in rows.items() if key.startswith(case.bench + ".")}
        judged = {figure: each for figure, each in judged.items() if each}
        shown = set(judged) | set(SHOWN.get(case.bench, ()))
        judged = {figure: each for figure, each in judged.items() if figure not in case.unjudged}
        for corner, conditions, figure, value, error in read_case(case, plan, set(judged), root):
            where = conditions or "-"
            if error is not None:
                found.append((case.name, corner, where, figure or "-", None, "-", "-",
                              f"error: {error.replace('|', '/')}"))
                misses.append(f"{case.name} at {corner} {where}: {figure or '-'} not printed ({error})")
            elif figure not in shown:
                continue
            elif figure in case.unjudged:
                found.append((case.name, corner, where, figure, value, "-", "-",
                              f"not judged: {case.unjudged[figure]}"))
            elif figure not in judged:
                found.append((case.name, corner, where, figure, value, "-", "-", "printed"))
            else:
                # a row held at named corners only (sense_tt) judges no other corner
                for name, low, high, _, only in judged[figure]:
                    if only and corner not in only:
                        continue
                    result = judge(value, low, high)
                    if result == "miss":
                        misses.append(f"{case.name} at {corner} {where}: {name} {value:.4g}")
                    found.append((case.name, corner, where, figure, value, name, bounds(low, high), result))
    return found, misses


def table(plan, cases, root=ROOT):
    """(markdown lines of the table of every value, misses)."""
    found, misses = entries(plan, cases, root)
    lines = ["| case | corner | conditions | figure | value | row | limit | result |",
             "|---|---|---|---|---:|---|---|---|"]
    for case, corner, where, figure, value, row, limit, result in found:
        shown = "-" if value is None else f"{value:.4g}"
        lines.append(f"| {case} | {corner} | {where} | {figure} | {shown} | {row} | {limit} | {result} |")
    return lines, misses


def cell(found):
    """One cell of the summary: each row's figure, its span and count, each miss and each error."""
    parts = []
    for figure, row in dict.fromkeys((entry[3], entry[5]) for entry in found):
        mine = [entry for entry in found if entry[3] == figure and entry[5] == row]
        errors = [entry for entry in mine if entry[7].startswith("error")]
        judged = [entry for entry in mine if entry[7] in ("pass", "miss")]
        if judged:
            values = [entry[4] for entry in judged]
            missed = [entry for entry in judged if entry[7] == "miss"]
            span = f"{min(values):.4g}" if len(values) == 1 else f"{min(values):.4g} to {max(values):.4g}"
            text = f"{row}: {figure} {span}: "
            text += (f"{len(missed)} of {len(judged)} miss, " + ", ".join(
                f"{entry[4]:.4g} at {entry[2]}" for entry in missed)) if missed else f"{len(judged)} pass"
            parts.append(text)
        for entry in errors:
            parts.append(f"{figure} at {entry[2]}: {entry[7]}")
    return "<br>".join(parts) or "-"


def matrix(found, by_corner):
    """Summary table: a row per corner and a column per case (by_corner), or the other way round."""
    cases = list(dict.fromkeys(entry[0] for entry in found))
    order = list(CORNER_SUPPLY)
    corners = sorted(dict.fromkeys(entry[1] for entry in found),
                     key=lambda corner: order.index(corner) if corner in order else len(order))
    rows, columns = (corners, cases) if by_corner else (cases, corners)
    lines = ["| | " + " | ".join(columns) + " |", "|---|" + "---|" * len(columns)]
    for row in rows:
        cells = []
        for column in columns:
            case, corner = (column, row) if by_corner else (row, column)
            cells.append(cell([entry for entry in found if entry[0] == case and entry[1] == corner]))
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    return lines


# figures with no row that a record shows beside the rows' figures
SHOWN = {"dc": ("m2_vds", "m3_vds", "cascode_vds"),
         "ripple": ("code_found", "settle_pct", "tap_min_v", "junction_fwd_v", "string_dev_mv", "dead_leak_mv"),
         "headroom": (), "startup": (), "loops": (), "offset": (), "selector": (), "stab": ("ugf_mhz",)}


def commit_of():
    try:
        # the last commit that changed what runs: the circuit, the benches or the configurations
        done = subprocess.run(["git", "log", "-1", "--format=%h", "--", "ip", "benches", "signoff", "records"],
                              cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise RecordError("no git commit to name") from None
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches", "signoff", "records"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with changes to ip or benches" if dirty else "")


INTRO = {
    "crossings": ("Crossings", [
        "Each block's shortest bench once at the corners where the specification's ranges cross: slow "
        "and cold at the highest supply, fast and hot at the lowest, and the passives' corners against "
        "the other MOS corner. records/crossings.toml holds the six corners and includes the sign-off's "
        "own configuration, so the benches and rows are CI's; it lives outside signoff/, so CI does not "
        "run it. Each run's deck is checked to carry its corner's AVDD and temperature.",
        "Every figure is judged against its row's limit. The offset has no mismatch sample (the "
        "nominal circuit's systematic offset), judged as a value against offset_raw's limit, which CI "
        "holds as mean +-3 sigma of 30; the headroom runs at codes 0 and 63 only."]),
    "stress": ("Stress", [
        "The cases at the edges of the sensor's inputs, at the sign-off's own corners: R3's dead time of "
        "10 ns at code 63 (range 0, tank 1), the code and the trim at either end on the dc bench, and a "
        "negative inductor current on the dc bench (the slope from -0.25 to -0.75 A) and the ripple bench "
        "(-0.5 A mean). The ripple deck runs with a fixed code, a dead time and a load current as "
        "parameters; its defaults are CI's.",
        "Beside the rows' figures, the ripple deck prints string A's side of R3: tap_min_v, the most "
        "negative voltage of group 0's taps (the nearest to sw) over the run; junction_fwd_v, the most "
        "that the selector's well wl stands above one of those taps (a forward junction above about "
        "0.5 V); string_dev_mv, the mean departure of the head's first piece from its line over the last "
        "cycle, referred to the input as benches/selector.sp refers it (the string's charge returns each "
        "cycle, so what is left leaves the string, or is the selected switch's change of resistance); "
        "and dead_leak_mv, that departure if it all flows in the cycle's two dead times, against "
        "selector_leak's 5 mV. It bounds the leakage from above: it also holds the string's own "
        "nonlinearity over the cycle's swing, which the operating point's line leaves out, so where "
        "junction_fwd_v stays well under zero (no junction or switch of group 0 conducts) the departure "
        "is that nonlinearity, and the selector bench's sweep is the figure that judges leakage."]),
}


def markdown(plan, command, commit, root=ROOT):
    title, about = INTRO[plan]
    found, misses = entries(plan, PLANS[plan], root)
    head = [f"# {title}", "", "<!-- written by scripts/records.py from the run below; do not edit by hand -->", ""]
    for paragraph in about:
        head += [paragraph, ""]
    head += [f"From `{command}` on commit {commit}, schematic. A run that printed no figure is written with "
             "its first error line.", ""]
    cases = ["| case | block or input | command |", "|---|---|---|"]
    for case in PLANS[plan]:
        cases.append(f"| {case.name} | {case.block} | `{' '.join(case.command(plan))}` |")
    summary = ["", "Each row's figures, their span over the case's conditions, and every miss:", ""]
    summary += matrix([entry for entry in found if entry[7] in ("pass", "miss") or entry[7].startswith("error")],
                      plan == "crossings")
    legend = dict.fromkeys(f"{entry[5]} {entry[6]}" for entry in found if entry[7] in ("pass", "miss"))
    summary += ["", "Rows: " + "; ".join(legend) + "."]
    detail = []
    if plan == "stress":
        detail = ["", "Each run's figures that no row judges:", "",
                  "| case | corner | conditions | figures |", "|---|---|---|---|"]
        runs = {}
        for entry in found:
            if entry[7] == "printed" or entry[7].startswith("not judged"):
                runs.setdefault(entry[:3], []).append(f"{entry[3]} {entry[4]:.4g}")
        for (case, corner, where), figures in runs.items():
            detail.append(f"| {case} | {corner} | {where} | {', '.join(figures)} |")
    tail = ["", "Misses: " + ("; ".join(misses) if misses else "none") + "."]
    return "\n".join(head + cases + summary + detail + tail) + "\n", misses


def run(plan, names=()):
    """Each case of the plan (or those named), one after another; a failed case is part of the record."""
    unknown = set(names) - {case.name for case in PLANS[plan]}
    if unknown:
        raise RecordError(f"{plan} has no case {', '.join(sorted(unknown))}")
    logs = ROOT / "build" / "records"
    logs.mkdir(parents=True, exist_ok=True)
    for case in PLANS[plan]:
        if names and case.name not in names:
            continue
        words = case.command(plan)
        print("records:", " ".join(words), flush=True)
        with open(logs / f"{plan}-{case.name}.log", "w") as log:
            done = subprocess.run(words, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        print(f"records: {case.name} exit {done.returncode}", flush=True)


def main():
    args = sys.argv[1:]
    try:
        if len(args) >= 2 and args[0] == "run" and args[1] in PLANS:
            run(args[1], args[2:])
        elif len(args) == 3 and args[0] == "write" and args[1] in PLANS:
            text, misses = markdown(args[1], args[2], commit_of())
            (ROOT / "docs" / f"{args[1]}.md").write_text(text)
            print(f"records: wrote docs/{args[1]}.md, {len(misses)} misses")
        else:
            sys.exit("usage: records.py run PLAN [CASE...] | records.py write PLAN COMMAND (PLAN: crossings, stress)")
    except (OSError, RecordError) as problem:
        sys.exit(f"records: {problem}")


if __name__ == "__main__":
    main()
