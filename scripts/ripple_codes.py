#!/usr/bin/env python3
"""Ripple across each range: writes docs/ripple-codes.md from a ripple run over tanks 1 to 6

Reads the run logs that `signoff sim ... ripple --at tank=1,2,3,4,5,6` left in its run folders
(spec/ripple/CORNER_tank_N/run.log) and tabulates, per corner and inductor, the code found, the
ripple error and the switching gain. A run that printed no gain is written as such, with its
settling figure.
"""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TANKS = {1: ("2 uH", "100 mOhm", 20, 0), 3: ("4 uH", "100 mOhm", 40, 0), 4: ("8 uH", "100 mOhm", 80, 0),
         5: ("2 uH", "25 mOhm", 80, 1), 6: ("4 uH", "25 mOhm", 160, 1), 2: ("8 uH", "25 mOhm", 320, 1)}
FIGURES = ("code_found", "err_pct", "gain", "settle_pct")
LIMIT_PCT = 10.0


class RecordError(Exception):
    pass


def parse_log(text):
    """{figure: value} of the figures the ripple deck printed; fails on a garbled number or a
    figure printed twice."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match[1] not in FIGURES:
            continue
        if match[1] in values:
            raise RecordError(f"{match[1]} printed twice")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise RecordError(f"{match[1]} is {match[2]!r}, not a number") from None
    return values


def read_values(folder):
    """{(corner, tank): {figure: value}} from every CORNER_tank_N/run.log under folder."""
    table = {}
    for log in sorted(pathlib.Path(folder).glob("*_tank_*/run.log")):
        # CORNER_tank_N from the configuration's own runs, CORNER_tank_N.0 from `--at tank=N`
        match = re.fullmatch(r"(\w+?)_tank_(\d+)(?:\.0)?", log.parent.name)
        if not match:
            raise RecordError(f"run folder {log.parent.name} names no corner and tank")
        text = log.read_text()
        try:
            values = parse_log(text)
        except RecordError as problem:
            raise RecordError(f"{log}: {problem}") from None
        if "err_pct" not in values:
            # a run that ngspice stopped is part of the record, with its first error line
            stop = re.search(r"(?m)^.*(Timestep too small|simulation\(s\) aborted|^Error).*$", text)
            values["failure"] = stop[0].strip()[:100] if stop else "no ripple figures printed"
        table[match[1], int(match[2])] = values
    if not table:
        raise RecordError(f"no run logs under {folder}")
    return table


def markdown(table, command):
    corners = sorted({corner for corner, _ in table}, key=lambda c: ("tt", "ss_cold", "ff_hot").index(c)
                     if c in ("tt", "ss_cold", "ff_hot") else 9)
    lines = ["# Ripple across each range", "",
             "<!-- written by scripts/ripple_codes.py from the run below; do not edit by hand -->", "",
             f"Each inductor at the ends and middle of both ranges, on the schematic, from `{command}`.",
             f"The ripple row's limit is {LIMIT_PCT:g} %; a run that settled too little prints no gain, and a run",
             "that ngspice stopped is written with its first error line.", "",
             "| corner | L | R_ESR | L/R (us) | range | code found | ripple error (%) | switching gain | within 10 % |",
             "|---|---|---|---:|---:|---:|---:|---:|---|"]
    misses = []
    for corner in corners:
        for tank, (inductance, resistance, tau, rng) in TANKS.items():
            values = table.get((corner, tank))
            if values is None:
                raise RecordError(f"no run of tank {tank} at {corner}")
            if "failure" in values:
                code = f"{values['code_found']:.0f}" if "code_found" in values else "none"
                misses.append(f"{corner} {inductance} {resistance}: run failed")
                lines.append(f"| {corner} | {inductance} | {resistance} | {tau} | {rng} | {code} | "
                             f"run failed: {values['failure'].replace('|', '/')} | none | no |")
                continue
            if "code_found" not in values:
                raise RecordError(f"tank {tank} at {corner} printed a ripple error but no code")
            gain = f"{values['gain']:.3f}" if "gain" in values else f"none (settle {values.get('settle_pct', float('nan')):.2f} %)"
            within = values["err_pct"] <= LIMIT_PCT
            if not within:
                misses.append(f"{corner} {inductance} {resistance}: {values['err_pct']:.1f} %")
            lines.append(f"| {corner} | {inductance} | {resistance} | {tau} | {rng} | {values['code_found']:.0f} | "
                         f"{values['err_pct']:.2f} | {gain} | {'yes' if within else 'no'} |")
    lines += ["", "Misses: " + ("; ".join(misses) if misses else "none") + "."]
    return "\n".join(lines) + "\n", misses


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: ripple_codes.py RUN_FOLDER COMMAND")
    try:
        text, misses = markdown(read_values(sys.argv[1]), sys.argv[2])
    except (OSError, RecordError) as problem:
        sys.exit(f"ripple_codes: {problem}")
    (ROOT / "docs" / "ripple-codes.md").write_text(text)
    print(f"ripple_codes: wrote docs/ripple-codes.md, {len(misses)} outside {LIMIT_PCT:g} %")


if __name__ == "__main__":
    main()
