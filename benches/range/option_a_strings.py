#!/usr/bin/env python3
"""Sub-strings of range option (a), for its critical-case deck

Writes benches/range/option_a_string.inc: one tapped rhigh sub-string of R1(code) with its
two-level selector, in the first cut's geometry (scripts/gen_strings.py: an eight-piece head at
w=4.5u, one w=0.5u segment per tap step, 4-finger switches), and the isolated-well bias of
string A's selectors. Option (a) makes string A of four such sub-strings: two series pairs in
parallel in range 0 (R1), the four in series in range 1 (4*R1).

Each head piece is drawn as HEAD_SPLIT instances of a quarter of its resistance, so that the
head's capacitance is spread along it. The selector's gates are set by the instance parameters
tap (code[2:0]) and grp (code[5:3]): a selected gate at avdd, the others at wl, as the first
cut's gate-line shifters leave them.
"""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
OUT = HERE / "option_a_string.inc"

# the first cut's law, rhigh resistance per length and selector, from its generator
sys.path.insert(0, str(HERE.parent.parent / "scripts"))
from gen_strings import CODES, GROUP, R1_0, RON_FINGER, STEP, length_um  # noqa: E402

FINGERS = 4
HEAD_WIDTH = 4.5
HEAD_PIECES = 8
HEAD_SPLIT = 4


def head():
    ron = RON_FINGER / FINGERS
    out = ["* the head of one sub-string: R1(0) less the selector, shared by every code",
           ".subckt option_a_head head t0 bn"]
    out.append(f"* {HEAD_PIECES} pieces at w={HEAD_WIDTH}u, each as {HEAD_SPLIT} instances")
    piece = (R1_0 - 2 * ron) / HEAD_PIECES
    node = "head"
    count = HEAD_PIECES * HEAD_SPLIT
    for i in range(count):
        nxt = "t0" if i == count - 1 else f"h{i}"
        out.append(f"xrh{i} {node} {nxt} bn rhigh w={HEAD_WIDTH}u "
                   f"l={length_um(piece / HEAD_SPLIT, HEAD_WIDTH):.3f}u")
        node = nxt
    out.append(".ends option_a_head")
    return out


def tail():
    out = ["* the tapped tail of one sub-string and its selector; out is the selected tap",
           ".subckt option_a_tail t0 out bn bs avdd wl tap=0 grp=0"]
    out.append("* tap segments, minimum width")
    for k in range(1, CODES):
        ohms = R1_0 * (STEP ** k - STEP ** (k - 1))
        out.append(f"xr{k} t{k-1} t{k} bn rhigh w=0.5u l={length_um(ohms, 0.5):.3f}u")
    dev = f"bs sg13_hv_nmos w={FINGERS}u l=0.45u ng={FINGERS}"
    out.append("* tap switches into group nodes")
    for k in range(CODES):
        out.append(f".if (tap == {k % GROUP})")
        out.append(f"xmt{k} t{k} avdd n{k // GROUP} {dev}")
        out.append(".else")
        out.append(f"xmt{k} t{k} wl n{k // GROUP} {dev}")
        out.append(".endif")
    out.append("* group switches into the sub-string's output")
    for j in range(GROUP):
        out.append(f".if (grp == {j})")
        out.append(f"xmg{j} n{j} avdd out {dev}")
        out.append(".else")
        out.append(f"xmg{j} n{j} wl out {dev}")
        out.append(".endif")
    out.append(".ends option_a_tail")
    return out


def substring():
    return ["* one tapped sub-string of R1(code) = 74k*1.04^code, selector included, head at its input",
            ".subckt option_a_sub head out bn bs avdd wl tap=0 grp=0",
            "xh head t0 bn option_a_head",
            "xt t0 out bn bs avdd wl option_a_tail tap={tap} grp={grp}",
            ".ends option_a_sub"]


def well():
    return [
        "* isolated well of string A's selectors, as in the first cut, sized for four sub-strings",
        ".subckt option_a_well sw wl avdd avss",
        "* one isolbox under the four selectors (four times the first cut's area)",
        "xiso wl avdd avss isolbox w=80u l=80u",
        "* ties wl to avss while sw is high",
        "xmw_hi avss sw wl wl sg13_hv_nmos w=8u l=0.45u ng=2",
        "* ties wl to sw while sw is below avss; wide, as it slews the well in about 1 ns",
        "xmw_lo sw avss wl wl sg13_hv_nmos w=40u l=0.45u ng=8",
        "* holds wl at avss while sw sits near zero and both are off",
        "xrw wl avss avss rhigh w=0.5u l=61.7u",
        ".ends option_a_well",
    ]


def main():
    text = ["* Sub-strings of range option (a), written by benches/range/option_a_strings.py",
            ""]
    text += head() + [""] + tail() + [""] + substring() + [""] + well()
    OUT.write_text("\n".join(text) + "\n")
    print(f"option_a_strings: wrote {OUT.name}")


if __name__ == "__main__":
    main()
