#!/usr/bin/env python3
"""Code strings and degeneration ladders of ns_core

Writes the tapped rhigh strings with their two-level selectors, and the tapped rhigh degeneration
ladders of the matched current paths, into ip/ns_core.spice between the marker lines, from the
code law R1(k) = R1_0 * STEP**k. Run it after changing the law, a width or a drop.
"""
import math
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
V_B = 2.25           # I_B * R1 of gm1's followers, set by the replica

# rhigh resistance against drawn length at tt, R = slope * l_um + ends, from an op of the kit's model
RHIGH = {0.5: (3238.0, 321.0), 1.0: (1481.6, 127.0), 1.5: (957.7, 107.0), 2.0: (708.3, 80.0), 2.25: (626.7, 72.0),
         4.5: (307.7, 35.0), 6.0: (229.7, 27.0), 8.0: (171.7, 21.0), 9.0: (152.5, 19.0),
         # the ladders' tapers: op at 0.1 V of l = 20u and 200u, res_typ, 27 C (9u reads 152.5, 17.8)
         1.25: (1162.4, 128.0), 1.75: (814.4, 91.4), 3.0: (465.8, 53.3), 3.5: (397.7, 45.7),
         5.0: (276.4, 32.0), 7.0: (196.5, 22.9), 11.0: (124.5, 14.5), 12.0: (114.1, 13.3),
         13.0: (105.3, 12.3), 14.0: (97.7, 11.4), 16.0: (85.4, 10.0), 18.0: (75.9, 8.9),
         20.0: (68.3, 8.0), 27.0: (50.5, 5.9), 30.0: (45.5, 5.3)}
A_RHIGH = 5.0        # rhigh mismatch, % um

# selector on-resistance at 0.9 V, gate at avdd 3.0 V, one 1u finger (sim, tt)
RON_FINGER = 2318.0

# Selector switches. One 1u finger on gm1's strings: each tap's switch hangs its junction on the
# used part of string A, and with four fingers those junctions lagged the ripple by 22 ns at
# code 48 (AC, tt), more than the string's own rhigh. gm2's strings keep Ron at four times gm1's
# with a 1.58u channel (3.95 to 4.05 times over the corners, op of one switch), so K holds.
SWITCH1 = ("w=1u l=0.45u ng=1", RON_FINGER)
SWITCH4 = ("w=1u l=1.58u ng=1", 4 * RON_FINGER)

# Degeneration ladders: each matched device's rhigh source resistor steps with code[5:3], so that
# its drop at the top code of each group of eight, zero signal, is `drop`. Rhigh, like the strings,
# keeps I*R_d = drop*R_d/R1 fixed over process and temperature, so the trim at 27 C holds.
# Group j is segments 0..j in series, so its ratio sigma is sqrt(sum((R_i/R_j)^2 sigma_i^2)) with
# sigma_i = A/sqrt(w_i l_i): at one width group 0 is 3.0 times group 7. Equal sigma in every
# group needs w_j ~ 1/sqrt(R_j) for j >= 1 and w_0 = 1.54 w_1; the widths below are that taper at
# 0.9 of the one-width ladder's code-63 sigma, rounded to table widths (groups 0 to 6 up, group 7
# down, so that group 7 is the highest); the script prints each group's sigma and fails if any
# group is above group 7.
# name: (drop in V, current as a fraction of I_B, widths of segments 0..7 in um, rail, switch)
LADDERS = {
    # gm1 sinks and copies: 0.25 V leaves 0.25 V of Vds under X at 0.8 V with 1.4 I_B at the
    # group's lowest code; 15,000 um2, at most 0.061 % a group (9u alone: 0.198 % at group 0,
    # 0.066 % at group 7)
    "sink": (0.25, 1.0, (30, 20, 18, 14, 12, 11, 9, 7), "n", "w=20u l=0.45u ng=4"),
    # gm2 sinks and copies at a tenth of the current: 0.15 V, as vsense at 1.7 V nearly doubles
    # their current; gm2's errors count a tenth at the input
    "sink2": (0.15, 0.1, (7, 4.5, 3.5, 3.5, 3, 2.25, 2, 1.5), "n", "w=2u l=0.45u"),
    # gm1 bias sources, no signal current: 0.4 V, 19,000 um2
    "source": (0.4, 1.0, (27, 18, 16, 13, 11, 9, 8, 6), "p", "w=40u l=0.4u ng=8"),
    # gm2 bias sources and the replica diode, a tenth of I_B
    "source2": (0.4, 0.1, (5, 3.5, 3, 2.25, 2.25, 1.75, 1.5, 1.25), "p", "w=4u l=0.4u"),
    # the NMOS cascode gate's leg at a tenth of the current: 0.45 V, midway between the copies'
    # sources at 0.25 V and iout at vref; matching does not count, so narrow
    "casc": (0.64, 0.1, (3.5, 2.25, 1.75, 1.75, 1.5, 1.25, 1.0, 0.5), "n", "w=2u l=0.45u"),
    # output mirror: 0.35 V leaves 0.5 V for its device and cascode above the output at 1.7 V
    "mirror": (0.35, 1.0, (27, 18, 16, 13, 11, 9, 8, 6), "p", "w=40u l=0.4u ng=8"),
}


def length_um(ohms, width):
    slope, ends = RHIGH[width]
    length = (ohms - ends) / slope
    if length < 0.8:
        raise ValueError(f"segment of {ohms:.0f} Ohm too short at w={width}u")
    return length


def string(name, scale, head_width, tail_width, switch):
    """A tapped string of scale*R1(k) with a selector of (instance size, on-resistance) switches.

    bn is the resistors' body, bs the selector's well.
    """
    size, ron = switch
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
    out.append(f"* tap segments, {tail_width}u wide")
    for k in range(1, CODES):
        ohms = scale * R1_0 * (STEP ** k - STEP ** (k - 1))
        out.append(f"xr{k} t{k-1} t{k} bn rhigh w={tail_width}u l={length_um(ohms, tail_width):.3f}u")
    out.append("* tap switches into group nodes")
    for k in range(CODES):
        out.append(f"xmt{k} t{k} s{k % GROUP} n{k // GROUP} bs sg13_hv_nmos {size}")
    out.append("* group switches into the follower node")
    for j in range(GROUP):
        out.append(f"xmg{j} n{j} g{j} out bs sg13_hv_nmos {size}")
    out.append(f".ends {name}")
    return out


def segments(drop, fraction):
    """Segment resistances of a ladder: group j's resistor, segments 0..j, drops `drop` at the top
    code of group j."""
    top = [drop * R1_0 * STEP ** (GROUP * j + GROUP - 1) / (V_B * fraction) for j in range(GROUP)]
    return [top[j] - (top[j - 1] if j else 0.0) for j in range(GROUP)]


def group_sigmas(ohms, widths):
    """Ratio sigma in % of each group's resistor: sqrt(sum((R_i/R_j)^2 (A/sqrt(w_i l_i))^2))."""
    sigmas, total, square = [], 0.0, 0.0
    for r, width in zip(ohms, widths):
        total += r
        square += r * r * A_RHIGH ** 2 / (width * length_um(r, width))
        sigmas.append(math.sqrt(square) / total)
    return sigmas


def ladder(name, drop, fraction, widths, rail, switch):
    """Source resistor of one matched device: segment j ends at tap j, which switch j ties to the
    rail, so the resistor is the sum of segments 0..j for the selected group j."""
    selects = " ".join(f"q{j}" for j in range(GROUP))
    out = [f".subckt ns_core_ladder_{name} top rail bn {selects}"]
    ohms = segments(drop, fraction)
    sigmas = group_sigmas(ohms, widths)
    area = sum(width * length_um(r, width) for r, width in zip(ohms, widths))
    print(f"gen_strings: ladder {name}, {area:,.0f} um2, sigma by group (%): "
          + " ".join(f"{s:.4f}" for s in sigmas), file=sys.stderr)
    if max(sigmas) > sigmas[-1]:
        raise ValueError(f"ladder {name}: group {sigmas.index(max(sigmas))} above group 7")
    node = "top"
    for j, (r, width) in enumerate(zip(ohms, widths)):
        out.append(f"xr{j} {node} t{j} bn rhigh w={width}u l={length_um(r, width):.3f}u")
        node = f"t{j}"
    kind = "sg13_hv_nmos" if rail == "n" else "sg13_hv_pmos"
    for j in range(GROUP):
        out.append(f"xs{j} t{j} q{j} rail rail {kind} {switch}")
    out.append(f".ends ns_core_ladder_{name}")
    return out


def main():
    text = CORE.read_text()
    if BEGIN not in text or END not in text:
        sys.exit(f"gen_strings: markers missing in {CORE}")
    before, rest = text.split(BEGIN, 1)
    _, after = rest.split(END, 1)
    body = [BEGIN, "* R1 strings of gm1: R1(k) = 74k * 1.04^k; one-finger switches",
            "* The tail is 1.5u wide so that the part beyond the head holds 1,300 um2 at code 63."]
    body += string("ns_core_string1", 1, 4.5, 1.5, SWITCH1)
    body += ["", "* 4*R1 strings of gm2 and the replica; 1.58u switches keep Ron at 4x"]
    body += string("ns_core_string4", 4, 2.25, 0.5, SWITCH4)
    body += ["", "* degeneration ladders: drop, share of I_B, tapered widths and switch in scripts/gen_strings.py"]
    for name, values in LADDERS.items():
        body += ladder(name, *values)
    body.append(END)
    CORE.write_text(before + "\n".join(body) + after)
    print(f"gen_strings: wrote {CORE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
