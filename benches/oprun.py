"""oprun: an operating-point bench (benches/offset.sp, benches/headroom.sp) at the row's conditions,
on KLU and again on SPARSE where KLU finds no operating point; prints the figures that it printed"""
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError
from ngrun import run

BENCHES = ROOT / "benches"
FIGURE = re.compile(r"(?m)^(\w+) = (.*)$")


def body(text, where):
    """The bench's lines after its title, up to .end, with each .include made absolute."""
    lines = text.splitlines()[1:]
    try:
        lines = lines[:[line.strip().lower() for line in lines].index(".end")]
    except ValueError:
        raise MeasureError("the bench has no .end") from None
    if sum(line.strip().lower() == ".control" for line in lines) != 1:
        raise MeasureError("the bench has no single .control section")
    out = []
    for line in lines:
        match = re.fullmatch(r"\.include\s+(\S+)\s*", line)
        if match and not pathlib.Path(match[1]).is_absolute():
            line = f".include {(where / match[1]).resolve()}"
        out.append(line)
    return "\n".join(out) + "\n"


def deck(header, netlist, bench, title, extra=()):
    """The run's deck: its header and netlist, the bench's circuit and control, and the header's
    .params once more at the end, as the last .param wins over the bench's defaults; then any extra
    .param lines of the caller's."""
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
    return f"{title}\n" + header + netlist + body(bench, BENCHES) + "\n".join([*params, *extra]) + "\n.end\n"


def parse(text, names):
    """{name: value} of the figures that the deck printed, each once and a number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise MeasureError(f"{name} {value.strip()!r} is not a number")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the deck printed no {', '.join(missing)}")
    return found


def figures_of(bench):
    """The names that the bench's control section prints as 'name = $&value'."""
    names = re.findall(r'(?m)^echo "(\w+) = \$&\w+"$', bench)
    if not names:
        raise MeasureError("the bench prints no figure")
    return names


def main():
    try:
        bench = BENCHES / sys.argv[1]
        name = bench.stem
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        text = bench.read_text()
        values = parse(run(deck(header, netlist, text, name), folder, name, name), figures_of(text))
    except IndexError:
        sys.exit("oprun: name the bench, as in 'oprun.py offset.sp'")
    except (KeyError, OSError, MeasureError) as problem:
        sys.exit(f"oprun: {problem}")
    for key, value in values.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main()
