"""offset: input-referred offset at zero current before trim, from the circuit of benches/offset.sp at
the row's code, range and rail, on KLU and again on SPARSE where KLU finds no operating point"""
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError
from ngrun import run

BENCH = ROOT / "benches" / "offset.sp"
VALUE = re.compile(r"(?m)^vos_mv = (\S+)$")


def body(text, where):
    """The bench's lines after its title, up to .end, with each .include made absolute."""
    lines = text.splitlines()[1:]
    try:
        lines = lines[:[line.strip().lower() for line in lines].index(".end")]
    except ValueError:
        raise MeasureError("benches/offset.sp has no .end") from None
    if sum(line.strip().lower() == ".control" for line in lines) != 1:
        raise MeasureError("benches/offset.sp has no single .control section")
    out = []
    for line in lines:
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line)
        if match and not pathlib.Path(match[1]).is_absolute():
            line = f".include {(where / match[1]).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


def deck(header, netlist, bench):
    """The run's deck: its header and netlist, the bench's circuit and control, and the header's
    .params once more at the end, as the last .param wins over the bench's defaults."""
    params = [line for line in header.splitlines() if line.startswith(".param ")]
    if not any(line.startswith(".param vdd=") for line in params):
        raise MeasureError("header sets no vdd")
    for line in params:
        for word in line.split()[1:]:
            name, _, value = word.partition("=")
            try:
                float(value)
            except ValueError:
                raise MeasureError(f"header's {name} {value!r} is not a number") from None
    return "offset\n" + header + netlist + body(bench, BENCH.parent) + "\n".join(params) + "\n.end\n"


def parse(text):
    """The offset in mV that the deck printed, once."""
    found = VALUE.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the deck printed {len(found)} offsets, not one")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"offset {found[0]!r} is not a number")
    return value


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        offset = parse(run(deck(header, netlist, BENCH.read_text()), folder, "offset", "offset"))
    except (KeyError, OSError, MeasureError) as problem:
        sys.exit(f"offset: {problem}")
    print(f"vos_mv = {offset:.4f}")


if __name__ == "__main__":
    main()
