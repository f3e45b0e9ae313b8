#!/usr/bin/env python3
"""Code strings of ns_core

Writes the tapped rhigh strings and their two-level selectors into ip/ns_core.spice, between the
marker lines, from the code law R1(k) = R1_0 * STEP**k. Run it after changing the law or a width.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORE = ROOT / "ip" / "ns_core.spice"
BEGIN = "* begin code strings, written by scripts/gen_strings.py"
END = "* end code strings"

R1_0 = 74e3          # R1 at code 0, selector included
STEP = 1.04          # ratio between adjacent codes
CODES = 64
GROUP = 8

# rhigh resistance against drawn length at tt, R = slope * l_um + ends, from an op of the kit's model
RHIGH = {0.5: (3238.0, 321.0), 2.25: (626.7, 72.0), 4.5: (307.7, 35.0)}

# selector on-resistance at 0.9 V, gate at avdd 3.0 V, one 1u finger (sim, tt)
RON_FINGER = 2318.0


def length_um(ohms, width):
    slope, ends = RHIGH[width]
    length = (ohms - ends) / slope
    if length < 0.8:
        raise ValueError(f"segment of {ohms:.0f} Ohm too short at w={width}u")
    return length


def string(name, scale, head_width, fingers):
    """A tapped string of scale*R1(k) with a selector of `fingers` 1u fingers per switch.

    bn is the resistors' body, bs the selector's well.
    """
    ron = RON_FINGER / fingers
    ports = " ".join([f"s{i}" for i in range(GROUP)] + [f"g{j}" for j in range(GROUP)])
    out = [f".subckt {name} head out bn bs {ports}"]
    out.append("* head, shared by every code, wide for matching")
    head = scale * R1_0 - 2 * ron
    pieces = 8
    node = "head"
    for piece in range(pieces):
        nxt = "t0" if piece == pieces - 1 else f"h{piece}"
        out.append(f"xrh{piece} {node} {nxt} bn rhigh w={head_width}u "
                   f"l={length_um(head / pieces, head_width):.3f}u")
        node = nxt
    out.append("* tap segments, minimum width for speed")
    for k in range(1, CODES):
        ohms = scale * R1_0 * (STEP ** k - STEP ** (k - 1))
        out.append(f"xr{k} t{k-1} t{k} bn rhigh w=0.5u l={length_um(ohms, 0.5):.3f}u")
    out.append("* tap switches into group nodes")
    for k in range(CODES):
        out.append(f"xmt{k} t{k} s{k % GROUP} n{k // GROUP} bs sg13_hv_nmos "
                   f"w={fingers}u l=0.45u ng={fingers}")
    out.append("* group switches into the follower node")
    for j in range(GROUP):
        out.append(f"xmg{j} n{j} g{j} out bs sg13_hv_nmos w={fingers}u l=0.45u ng={fingers}")
    out.append(f".ends {name}")
    return out


def main():
    text = CORE.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"gen_strings: markers missing in {CORE}")
    before, rest = text.split(BEGIN, 1)
    _, after = rest.split(END, 1)
    body = [BEGIN, "* R1 strings of gm1: R1(k) = 74k * 1.04^k; 4-finger switches"]
    body += string("ns_core_string1", 1, 4.5, 4)
    body += ["", "* 4*R1 strings of gm2 and the replica; 1-finger switches keep Ron at 4x"]
    body += string("ns_core_string4", 4, 2.25, 1)
    body.append(END)
    CORE.write_text(before + "\n".join(body) + after)
    print(f"gen_strings: wrote {CORE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
