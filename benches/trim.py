"""trim: offset after one trim code per sample, chosen at 27 C, typical, 1.2 V, range 0, and judged
in both ranges: at the row's code, where it is chosen (`trim.py`, code from SIGNOFF_CODE), or
chosen at code 63 and judged at codes 13 and 0 (`trim.py codes`)"""
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError
from ngrun import run

CIRCUIT = """
.include {root}/ip/nanosense.spice
.include {root}/benches/pins.inc
.include {root}/benches/nodeset.inc
.param vrail={vrail} range=0 code={code} trim={trim}

* rail and tank 1, no load current
vrail rail_s 0 {{vrail}}
rrail rail_s vo 5m
l1 sw nl 2u
resr nl vo 0.1

xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {{vdd}}
.save v(vsense) v(vsref)
"""

# Each point is its own operating point from nodeset.inc at that point's code, range and trim
# (alterparam, reset, op), with the static pins of pins.inc. The reset is needed at a new range or
# trim too: the guesses of the range and trim decoders' lines are taken when the deck is read, so a
# point whose pins were only altered started Newton with those lines a full supply off, and on the
# bias on rhigh alone it fell to gmin stepping (trim search at tt, code 63: every sample's second
# point, 17 s against 3 s with the reset; docs/failures.md). A dc sweep of behavioural pin sources
# started each later point from the last one, and the search's first point failed Newton from the
# guesses, so ngspice fell back to gmin stepping (44 to 117 s a search under CI's load).
POINT = """alterparam range = {rng}
alterparam code = {code}
alterparam trim = {trim}
reset
op
let vos = 1000 * (v(vsense) - v(vsref)) / 4
echo "{tag} {first} {second} $&vos"
"""
# the first point is the circuit's own .params, so it needs no reset (2.7 s of parameter expansion)
FIRST = """op
let vos = 1000 * (v(vsense) - v(vsref)) / 4
echo "{tag} {first} {second} $&vos"
"""
# offsets at two codes; the trim string is linear, so the code of least offset follows from the
# line through them
LOW, HIGH = 16, 48

# the search's supply, typical
TYPICAL_VDD = 3.3

# The specification's row chooses the trim at the code it judges, the code in use (SIGNOFF_CODE,
# from the row's `at`). The project's own row (second design review, case 1) chooses it at code 63
# and judges the 20 us and 80 us targets of ranges 0 and 1 at tt (code 13) and the shortest code
# (0), where the bias current is about seven times that of code 63 and the mirrors' offset
# scales otherwise: (search code, check codes).
CODES_MODE = (63, (13, 0))


def code_in_use(value):
    """The row's code from SIGNOFF_CODE: a whole number from 0 to 63."""
    if value is None:
        raise MeasureError("SIGNOFF_CODE is not set: the row must name its code in `at`")
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_CODE {value!r} is not a code") from None
    if not number.is_integer() or not 0 <= number <= 63:
        raise MeasureError(f"SIGNOFF_CODE {value!r} is not a code from 0 to 63")
    return int(number)


def codes_of(mode, environ):
    """(code of the search, codes of the check) of a mode."""
    if mode == "spec":
        code = code_in_use(environ.get("SIGNOFF_CODE"))
        return code, (code,)
    if mode == "codes":
        return CODES_MODE
    raise MeasureError(f"unknown mode {mode!r}: spec or codes")


def without_code(header, code=None):
    """The header without its `.param code` line (each point sets its code); with a code, the
    header's own must agree with it."""
    for value in re.findall(r"(?m)^\.param code=(\S+)\n", header):
        try:
            agrees = code is None or float(value) == code
        except ValueError:
            raise MeasureError(f"header's code {value!r} is not a number") from None
        if not agrees:
            raise MeasureError(f"header names code {value}, SIGNOFF_CODE {code}")
    return re.sub(r"(?m)^\.param code=\S+\n", "", header)


def control(points):
    """The .control section: one operating point for each (tag, first, second, range, code, trim);
    the first is the circuit's own range, code and trim, and each later one is alterparam and a
    reset, so that the guesses follow its pins."""
    body = []
    for index, (tag, first, second, rng, code, trim) in enumerate(points):
        keys = dict(tag=tag, first=first, second=second, rng=rng, code=code, trim=trim)
        body.append((POINT if index else FIRST).format(**keys))
    return ".control\nset num_threads=1\n" + "".join(body) + ".endc\n.end\n"


def search_points(code):
    """The search: range 0, at the code, at trim codes LOW and HIGH."""
    return [("trim_scan", trim, 0, 0, code, trim) for trim in (LOW, HIGH)]


def check_points(codes, trim):
    """The check: each code in range 0 and then range 1, at the chosen trim."""
    return [("trim_check", rng, index, rng, code, trim) for index, code in enumerate(codes) for rng in (0, 1)]


def typical_header(text):
    """The same sample's header at 27 C, typical, 3.3 V and a 1.2 V rail: mismatch sections and
    seed are kept, and the corner's comment lines go, so that every corner gives the same text."""
    text = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("*"))
    # the search deck sets its own 1.2 V rail; a row without rails gives the same text
    text = re.sub(r"(?m)^\.param vrail=\S+\n", "", text)
    text = re.sub(r"\bmos_(ss|ff|sf|fs|tt)(_mismatch)?\b", r"mos_tt\2", text)
    text = re.sub(r"\bres_(wcs|bcs|typ)(_mismatch)?\b", r"res_typ\2", text)
    text = re.sub(r"\bcap_(wcs|bcs|typ)(_mismatch)?\b", r"cap_typ\2", text)
    text = re.sub(r"\bhbt_(wcs|bcs|typ)(_mismatch)?\b", r"hbt_typ\2", text)
    text = re.sub(r"\bdio_(ss|ff|tt)\b", "dio_tt", text)
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", ".temp 27", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={TYPICAL_VDD}", text)
    if temps != 1 or supplies != 1:
        raise MeasureError(f"header has {temps} .temp and {supplies} vdd lines, not one each")
    return text


def parse_scan(text):
    """(trim code, offset in mV) of each search point, in the order printed."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("trim_scan"):
            continue
        match = re.fullmatch(r"trim_scan (\d+) 0 (\S+)", line.strip())
        if not match:
            raise MeasureError(f"unparsed line: {line.strip()!r}")
        try:
            rows.append((int(match[1]), float(match[2])))
        except ValueError:
            raise MeasureError(f"offset {match[2]!r} is not a number") from None
    return rows


def pick_code(rows):
    """The trim code of least offset, from (code, offset) at two codes on the trim line."""
    if len(rows) != 2 or [round(code) for code, _ in rows] != [LOW, HIGH]:
        raise MeasureError(f"scan rows {rows} are not codes {LOW} and {HIGH}")
    (low, at_low), (high, at_high) = rows
    slope = (at_high - at_low) / (high - low)
    if slope <= 0:
        raise MeasureError(f"offset does not rise with the trim code ({slope:.4f} mV per code)")
    return min(63, max(0, round(low - at_low / slope)))


def parse_offsets(text, count):
    """The offsets in mV that the check printed, at each of count codes in range 0, then range 1."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("trim_check"):
            continue
        match = re.fullmatch(r"trim_check (\d+) (\d+) (\S+)", line.strip())
        if not match:
            raise MeasureError(f"unparsed line: {line.strip()!r}")
        key = (int(match[1]), int(match[2]))
        if key in found:
            raise MeasureError(f"range {key[0]}, code {key[1]} printed twice")
        try:
            found[key] = float(match[3])
        except ValueError:
            raise MeasureError(f"offset {match[3]!r} is not a number") from None
    wanted = [(rng, index) for rng in (0, 1) for index in range(count)]
    if sorted(found) != wanted:
        raise MeasureError(f"check printed {sorted(found)}, not ranges 0 and 1 at {count} codes each")
    return [found[key] for key in wanted]


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "spec"
    try:
        search_code, codes = codes_of(mode, os.environ)
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = without_code(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
                              search_code if mode == "spec" else None)
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        # the specification's row names its rails; the own row runs at the trim's 1.2 V
        vrail = float(os.environ["SIGNOFF_VRAIL"]) if mode == "spec" else 1.2
        print(f"trim: offsets at trim codes {LOW} and {HIGH}, code {search_code}, 27 C, typical, 1.2 V",
              file=sys.stderr)
        search = ["trim search", typical_header(header), netlist,
                  CIRCUIT.format(root=ROOT, vrail=1.2, trim=LOW, code=search_code),
                  control(search_points(search_code))]
        # every run makes its own search: runs share no results
        code = pick_code(parse_scan(run("\n".join(search), folder, "search", "trim")))
        print(f"trim: trim code {code}", file=sys.stderr)
        check = ["trim check", header, netlist,
                 CIRCUIT.format(root=ROOT, vrail=vrail, trim=code, code=codes[0]),
                 control(check_points(codes, code))]
        offsets = parse_offsets(run("\n".join(check), folder, "check", "trim"), len(codes))
    except (KeyError, OSError, ValueError, MeasureError) as problem:
        sys.exit(f"trim: {problem}")
    for (rng, index), offset in zip([(r, i) for r in (0, 1) for i in range(len(codes))], offsets):
        print(f"trim: range {rng}, code {codes[index]}: {offset:.4f} mV", file=sys.stderr)
        print(f"vos_mv = {offset:.4f}")


if __name__ == "__main__":
    main()
