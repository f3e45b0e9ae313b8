#!/usr/bin/env python3
"""Operating-point guesses for the whole-sensor benches

Solves the whole sensor at the three corners (trim 32, no tank current, 1.2 V rail) in range 0 at
the lowest and highest code of each group of eight, and in range 1 at codes 0, 32 and 63, and
writes benches/nodeset.inc: each analog node, in range 0, as a line in code within each group
through the solutions at the group's two ends (the degeneration ladders step with code[5:3], so a
node that a ladder sets jumps between groups), plus range times a parabola in code for the change
to range 1, at tt, moved toward the slow or fast corner's guesses as vdd goes to 3.0 or 3.6 V; and
each decoder line from the code and trim bits. The sensor's two outputs, the benches' nets vsense
and vsref, are guessed too. The nodes that join only resistor segments go to
benches/nodeset_sparse.inc. Run it after a circuit change that moves internal nodes; the benches
stay correct without it, only slower.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "benches" / "nodeset.inc"
OUT_SPARSE = ROOT / "benches" / "nodeset_sparse.inc"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELLS = ["ns_dec3", "ns_shift", "ns_range", "ns_bias", "ns_vref", "ns_core", "ns_div", "ns_cap", "ns_buf"]
# the corners of the sign-off: process, resistor and capacitor section, temperature, supply
CORNERS = {"tt": ("tt", "typ", 27, 3.3), "ss_cold": ("ss", "wcs", -40, 3.0), "ff_hot": ("ff", "bcs", 85, 3.6)}
GROUP, GROUPS = 8, 8                 # codes a degeneration group, groups
RANGE_CODES = (0, 32, 63)            # range 1's change, smooth in the code
JOBS = int(os.environ.get("JOBS") or min(8, os.cpu_count() or 1))  # ngspice processes at once, one thread each

DECK = """nodeset source
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{res}
.lib {models}/cornerDIO.lib dio_{process}
.option gear reltol=1e-4 {solver}
.temp {temp}
.param vdd={vdd} range={range} code={code} trim=32
{cells}
.include {root}/ip/nanosense.spice
.include {root}/benches/pins.inc
vrail rail_s 0 1.2
rrail rail_s vo 5m
l1 sw nl 2u
resr nl vo 0.1
xdut avdd 0 sw vo vsense vsref rng c5 c4 c3 c2 c1 c0 t5 t4 t3 t2 t1 t0 nanosense
vdd avdd 0 {{vdd}}
.control
set num_threads=1
op
print all > nodes.txt
.endc
.end
"""

# nodes set from the pins rather than from a solution, and nodes left to Newton
DECODED = re.compile(r"^xdut\.(s|sb|g|gb|sa|ga)\d$|^xdut\.xsh_[sg]\d\.outb$|xvref\.(tap|group)selb?\d$|^xdut\.r[np]$"
                     r"|\.(xdec_tap|xdec_group|xtapdec|xgroupdec)\.(a\d[np]|s\d[ab])$")
# the 3-to-8 decoders (ns_dec3): each instance's address, and the bit weight of its lowest bit
DECODERS = {"xdec_tap": ("code", 1), "xdec_group": ("code", 8), "xtapdec": ("trim", 1), "xgroupdec": ("trim", 8)}
# A NAND stack's node under an on NMOS whose lower neighbour is off rises to the gate less one
# threshold with body effect (2.74 V at tt, 3.3 V); under an off one it leaks to tens of mV. Left
# to Newton, these nodes took 84 iterations an operating point; guessed, 18 (trim search, tt).
STACK_HIGH, STACK_LOW = "(vdd-0.56)", "0.05"
LEFT = re.compile(r"\.(dt|\d+)$|xstr_|\.xdec_|dec\.|\.xl_|xdiv\.xr[ab]\d?\.n\d+$|xrange\.")
# nodes that join only resistor segments (the bias resistor's midpoint, the vref dividers and
# feet): KLU, the benches' linear solver, has no matrix entry there to put a nodeset on, so their
# guesses go to a file of their own, which only the decks on SPARSE include; without them SPARSE's
# gmin stepping fails at ss_cold in the selector deck
RESISTOR_ONLY = re.compile(r"xbias\.rmid$|xvref\.(divider|foot)\d+$")
# The sensor's outputs: ns_buf's output and ns_vref's follower, named vsense and vsref by every bench
# that includes the guesses. Left free, vsense starts far from vc while the loop's other nodes are
# held, and a mismatch sample's few mV of offset then took Newton to gmin stepping (trim search,
# tt, code 63: 1,448 iterations against 20 with these two guessed).
OUTPUTS = ("vsense", "vsref")
NODE = re.compile(r"(?m)^(xdut\.[\w.]+|" + "|".join(OUTPUTS) + r") = (\S+)$")


def node_voltages(dump):
    """The node voltages of ngspice's `print all` that the guesses use: every node inside the sensor
    and its two outputs; a value that is not a number is an error."""
    found = {}
    for name, value in NODE.findall(dump):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"gen_nodeset: {name} = {value!r} is not a number") from None
    return found


def solve(corner, code, selected):
    """The node voltages of one point: by gmin stepping on KLU, the benches' solver, and on SPARSE
    where KLU ends without a solution or in NaN."""
    for solver in ("klu", "sparse"):
        with tempfile.TemporaryDirectory() as folder:
            deck = pathlib.Path(folder) / "nodeset.sp"
            cells = "\n".join(f".include {ROOT}/ip/{cell}.spice" for cell in CELLS)
            process, res, temp, vdd = CORNERS[corner]
            deck.write_text(DECK.format(models=MODELS, cells=cells, root=ROOT, code=code, range=selected,
                                        process=process, res=res, temp=temp, vdd=vdd, solver=solver))
            (pathlib.Path(folder) / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text())
            print(f"gen_nodeset: solving {corner}, code {code}, range {selected} on {solver.upper()} (gmin stepping)")
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                  env=dict(os.environ, PDK="ihp-sg13g2"))
            dump = pathlib.Path(folder) / "nodes.txt"
            found = {} if done.returncode != 0 or not dump.exists() else node_voltages(dump.read_text())
            if found and all(math.isfinite(value) for value in found.values()):
                return found
    sys.exit(f"gen_nodeset: ngspice failed on {corner}, code {code}, range {selected}\n"
             f"{done.stdout[-2000:]}{done.stderr[-2000:]}")


def one_hot(variable, divider, index):
    """1 where bits of `variable` above `divider` decode to `index`, else 0."""
    return (f"(1-min(1,abs(floor({variable}/{divider})-8*floor({variable}/{8 * divider})-{index})))")


def bit(variable, divider, index):
    """Bit `index` of the address whose lowest bit has weight `divider` in `variable`, 0 or 1."""
    weight = divider * 2 ** index
    return f"(floor({variable}/{weight})-2*floor({variable}/{2 * weight}))"


def decoder_node(name):
    """The level of a node inside a 3-to-8 decoder: a{i}p and a{i}n are address bit i and its
    complement; s{k}a and s{k}b are the nodes of output k's NAND stack under its top and middle
    NMOS, whose gates take bits 2, 1 and 0 (true where bit i of k is 1)."""
    match = re.search(r"\.(\w+)\.(?:a(\d)([np])|s(\d)([ab]))$", name)
    variable, divider = DECODERS[match[1]]
    if match[2]:
        level = bit(variable, divider, int(match[2]))
        return f"{{vdd*{level}}}" if match[3] == "p" else f"{{vdd*(1-{level})}}"
    output = int(match[4])
    top, middle, bottom = (bit(variable, divider, index) if output >> index & 1 else f"(1-{bit(variable, divider, index)})"
                           for index in (2, 1, 0))
    under_top = f"({top}*{STACK_HIGH}+(1-{top})*{STACK_LOW})"
    if match[5] == "a":
        return f"{{(1-{middle}*{bottom})*{under_top}}}"
    return f"{{(1-{bottom})*({middle}*{under_top}+(1-{middle})*{STACK_LOW})}}"


def decoded(name):
    """The level of a decoder line, or of a line of string A's gate shifters (xsh_*: out is the
    line, outb its complement; the low level is wl, at avss whenever sw is above it)."""
    if re.search(r"\.(xdec_tap|xdec_group|xtapdec|xgroupdec)\.", name):
        return decoder_node(name)
    if re.search(r"\.r[np]$", name):
        return "{vdd*range}" if name.endswith("rp") else "{vdd*(1-range)}"
    shifter = re.search(r"\.xsh_([sg])(\d)\.outb$", name)
    if shifter:
        kind, index = shifter[1] + "b", shifter[2]
    else:
        kind, index = re.search(r"\.(\w+?)(\d)$", name).groups()
        kind = {"sa": "s", "ga": "g"}.get(kind, kind)
    variable, divider = {"s": ("code", 1), "sb": ("code", 1), "g": ("code", 8), "gb": ("code", 8),
                         "tapsel": ("trim", 1), "tapselb": ("trim", 1),
                         "groupsel": ("trim", 8), "groupselb": ("trim", 8)}[kind]
    level = one_hot(variable, divider, index)
    return f"{{vdd*{level}}}" if not kind.endswith("b") else f"{{vdd*(1-{level})}}"


def parabola(low, middle, high):
    """Coefficients of the parabola in code through codes 0, 32 and 63."""
    first = (middle - low) / 32
    second = ((high - low) / 63 - first) / 31
    return low, first - 32 * second, second


def polynomial(coefficients, digits, variable):
    """a + b*x + c*x*x with the given digits per term; terms that print as zero are left out."""
    text = f"{coefficients[0]:.{digits[0]}f}"
    for power, (value, places) in enumerate(zip(coefficients[1:], digits[1:]), 1):
        if round(value, places) != 0:
            text += f"{value:+.{places}f}" + f"*{variable}" * power
    return text


def terms(solutions, corner, name):
    """Range 0: a line in the code within each group, through the group's end codes; plus range
    times the parabola in code of the change to range 1, at one corner."""
    lines = []
    for group in range(GROUPS):
        low, high = (solutions[corner, code, 0][name] for code in group_codes(group))
        lines.append(polynomial((low, (high - low) / (GROUP - 1)), (4, 6), "nodeset_x"))
    if len(set(lines)) == 1:
        base = lines[0]
    else:
        base = "+".join(f"nodeset_g{group}*({line})" for group, line in enumerate(lines))
    change = [second - first for first, second in
              zip(*(parabola(*(solutions[corner, code, selected][name] for code in RANGE_CODES))
                    for selected in (0, 1)))]
    if all(round(value, places) == 0 for value, places in zip(change, (4, 7, 9))):
        return base
    return f"{base}+range*({polynomial(change, (4, 7, 9), 'code')})"


def group_codes(group):
    """The lowest and highest code of a group of eight."""
    return GROUP * group, GROUP * group + GROUP - 1


def main():
    codes = sorted({code for group in range(GROUPS) for code in group_codes(group)})
    points = [(corner, code, 0) for corner in CORNERS for code in codes]
    points += [(corner, code, 1) for corner in CORNERS for code in RANGE_CODES]
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        solutions = dict(zip(points, pool.map(lambda point: solve(*point), points)))
    names = set(solutions["tt", 0, 0])
    if len(names) < 100 or not names.issuperset(OUTPUTS) or any(set(one) != names for one in solutions.values()):
        sys.exit("gen_nodeset: the solutions name different nodes")
    lines = ["* starting guesses for the operating point, written by scripts/gen_nodeset.py",
             "* Without them the filter loop, the followers and the bias start-up send ngspice into",
             "* gmin stepping, which takes thirty times as long. They guide the first Newton step only.",
             "* The supply tells the corner: 3.0 V leans to ss_cold's solutions, 3.6 V to ff_hot's.",
             "* In range 0 a node is a line in the code within each group of eight (nodeset_g0 to _g7",
             "* select the group, nodeset_x is the code within it), as the ladders step between groups.",
             ".param nodeset_slow={max(0,min(1,(3.3-vdd)/0.3))} nodeset_fast={max(0,min(1,(vdd-3.3)/0.3))}",
             ".param nodeset_x={code-8*floor(code/8)}",
             ".param " + " ".join(f"nodeset_g{group}={{1-min(1,abs(floor(code/8)-{group}))}}"
                                  for group in range(GROUPS)),
             ".nodeset"]
    sparse = ["* starting guesses on nodes that join only resistor segments, written by",
              "* scripts/gen_nodeset.py: KLU takes no nodeset there, so only the decks on SPARSE include",
              "* this file, after nodeset.inc (whose parameters it uses)",
              ".nodeset"]
    for name in sorted(names):
        if DECODED.search(name):
            lines.append(f"+ v({name})={decoded(name)}")
        elif not LEFT.search(name):
            typical = terms(solutions, "tt", name)
            slow, fast = terms(solutions, "ss_cold", name), terms(solutions, "ff_hot", name)
            line = (f"+ v({name})={{({typical})*(1-nodeset_slow-nodeset_fast)"
                    f"+({slow})*nodeset_slow+({fast})*nodeset_fast}}")
            (sparse if RESISTOR_ONLY.search(name) else lines).append(line)
    OUT.write_text("\n".join(lines) + "\n")
    OUT_SPARSE.write_text("\n".join(sparse) + "\n")
    print(f"gen_nodeset: wrote {len(lines) - lines.index('.nodeset') - 1} nodes to {OUT.relative_to(ROOT)} and "
          f"{len(sparse) - sparse.index('.nodeset') - 1} to {OUT_SPARSE.relative_to(ROOT)}")

if __name__ == "__main__":
    main()
