#!/usr/bin/env python3
"""Offset terms: the input-referred offset at zero current split into matched groups

Whole sensor at typical models without mismatch, 3.3 V, trim 32, both terminals at the 1.2 V rail
through tank 1 (the circuit of benches/offset.sp), in range 0 and range 1 at 27, -40 and 85 C, at
code 0 and the top code of each group of eight (7, 15, ..., 63), where a group's I*R_d is least and
its MOS term largest. Offset = 1000*(v(vsense)-v(vsref))/4, mV at the input.

Method: linear sensitivity times the kit's sigma. Every perturbed device gets a source in series:
at the gate of a MOS device (a gate raised by d is a Vth, as the kit's delvto, lowered by d), at
terminal 1 of a resistor (a series drop d = 1 % of the resistor's own drop at the operating point
is a 1 % larger value, whatever the kit's model gives for it at that corner and temperature). All
sources sit in one flattened netlist, each a behavioural source that is +1 mV or -1 mV at its own
two points of one DC sweep of a selector; the sweep starts every point from the last, so each
device costs two short Newton solves and the sensitivity is a central difference.

A series chain (a tapped string whose taps feed only switches that are off) is one source for the
whole used part; a segment's share is the chain's sensitivity times the segment's own drop, so
each segment counts with its fraction of the chain's resistance and its own sigma.

sigma: MOS A/sqrt(m*W*L) with W the total width, as the kit's mismatch library computes delvto
(w is the total width, ng only divides it into fingers); resistors A/sqrt(W*L*(b+1)) in %.
Group share: root-sum-square over its devices of sensitivity*sigma. The change of a group from
27 C to T, what a trim at 27 C leaves: root-sum-square over its devices of
(sensitivity at T - sensitivity at 27 C)*sigma, per range; the range column is the same with
range 1 against range 0 at 27 C. A summary puts each term at every code against its raw budget,
and the whole sum against the raw offset's 5 mV sigma.

Writes build/offset-terms/table.md and prints the table; progress goes to stderr. Exits non-zero,
with a message, when a pattern matches no device, an operating point or the sweep fails, or a
printed value is missing or can't be parsed.
"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

# --- the group table: the only place to edit when instance names change -----------------------
# Budgets in mV at the input, sigma: raw (code 63) and the residual that a trim at 27 C leaves,
# from the term table of the offset architecture (revision 2).
TERMS = {
    "dvth": ("dVth of the V_B-carrying pairs", 3.0, 0.8),
    "rd": ("degeneration resistor ratio", 3.0, 0.3),
    "ratio": ("string ratio and copy gain", 1.0, 0.6),
    "dx": ("followers' M1 pair and references", 1.5, 0.2),
}
# name, regular expression on the flattened instance path (whole path), term, kind.
# kind "each": every matched device moved alone. kind "chain": the matched resistors under one
# parent instance are one series chain, moved once (only where no node inside the used part is
# read by the circuit: string taps that feed switches which are off). kind "mixed": MOS each,
# resistors as chains.
GROUPS = [
    ("follower bias sources MOS", r"xdut\.xcore\.xp_[abcd]", "dvth", "each"),
    ("follower bias sources degeneration", r"xdut\.xcore\.xl_p[abcd]\.xr\d+", "rd", "chain"),
    ("path A sink and copy MOS", r"xdut\.xcore\.xm[23]_a", "dvth", "each"),
    ("path A degeneration", r"xdut\.xcore\.xl_[23]a\.xr\d+", "rd", "chain"),
    ("path B sink and copy MOS", r"xdut\.xcore\.xm[23]_b", "dvth", "each"),
    ("path B degeneration", r"xdut\.xcore\.xl_[23]b\.xr\d+", "rd", "chain"),
    ("gm2 paths C, D MOS", r"xdut\.xcore\.xm[23]_[cd]", "dvth", "each"),
    ("gm2 paths C, D degeneration", r"xdut\.xcore\.xl_[23][cd]\.xr\d+", "rd", "chain"),
    ("output mirror MOS", r"xdut\.xcore\.xpm[12]", "dvth", "each"),
    ("output mirror degeneration", r"xdut\.xcore\.xl_q[12]\.xr\d+", "rd", "chain"),
    ("ladder switches, the code's group", r"xdut\.xcore\.xl_\w+\.xs{group}", "rd", "each"),
    ("cascodes", r"xdut\.xcore\.(xmc_[abcd]|xpm[12]c)", "ratio", "each"),
    ("gate-line drivers", r"xdut\.xcore\.xd[uidpsjk]_[abcd]", "ratio", "each"),
    ("followers' M1", r"xdut\.xcore\.xm1_[abcd]", "dx", "each"),
    ("strings A, B", r"xdut\.xcore\.xstr_[ab]\.xr(h?\d+)", "ratio", "chain"),
    ("strings C, D", r"xdut\.xcore\.xstr_[cd]\.xr(h?\d+)", "ratio", "chain"),
    ("replica", r"xdut\.xcore\.(xm_rep|xp_rep|xstr_r\.xr(h?\d+)|xl_rep\.xr\d+)", "dx", "mixed"),
    ("gate references and vref buffer",
     r"xdut\.xvref\.(xinput_[tr]|xload_[dm]|xreplica|xreplica_sink|xsinkref_[pn]|xfollow"
     r"|xfollow_sink_\d|xdivider_\d+)", "dx", "each"),
    ("output buffer input pair and load", r"xdut\.xbuf\.(xinput_[np]|xload_[dm])", "dx", "each"),
]
# raw budget of the whole sum, mV sigma at the input: offset_raw's 25 mV at 3 sigma with room for
# the mean, at codes 0, 31 and 63 (the architecture's budget table, raw offset)
RAW_TOTAL_MV = 5.0
# ------------------------------------------------------------------------------------------------

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "offset-terms"
RANGES = (0, 1)
TEMPS = (27, -40, 85)
CODES = (0, 7, 15, 23, 31, 39, 47, 55, 63)   # code 0 and each group's top code
CONDITIONS = {"vdd": 3.3, "vrail": 1.2, "trim": 32}
STEP_MV = 1.0                      # the perturbation, +-1 mV, central difference
A_VTH_MV_UM = {"sg13_hv_nmos": 7.0, "sg13_hv_pmos": 4.5}
A_RES_PCT_UM = {"rhigh": 5.0, "rppd": 1.5}
JOBS = 2                           # ngspice processes at once, one thread each
USED_DROP = 1e-4                   # a chain segment is used above this share of the largest drop
OPTIONS = ".option gear reltol=1e-4"
# lines of ngspice's output that mean the operating point or the sweep did not hold
# (a 'singular matrix' warning inside a point that then converges is not one; the symmetry check
# below catches a point that converged to another state)
FATAL = re.compile(r"^\s*(error\b|.*\bfailed\b|.*transient op|.*doanalyses|.*aborted)",
                   re.IGNORECASE)
BASE_LIMIT_MV = 100.0              # an offset without mismatch beyond this: a wrong operating point
# the two sides of a central difference must agree: |v+ + v- - 2 v0| within this share of
# |v+ - v-|, plus an absolute floor for devices that hardly matter
SYMMETRY = 0.1
SYMMETRY_FLOOR_MV = 0.01


class TermsError(Exception):
    pass


def log(message):
    print(f"offset-terms: {message}", file=sys.stderr, flush=True)


# --- netlist -----------------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix ('76.6u', '1e-6', '2meg'); raises on anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise TermsError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise TermsError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def read_subckts(texts):
    """{name: (ports, body lines)} from the cell files' texts."""
    subckts = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise TermsError(f"nested .subckt {words[1]}")
                if any("=" in w or w == "params:" for w in words[2:]):
                    raise TermsError(f"subcircuit {words[1]} has parameters, which this "
                                     "flattener does not substitute")
                current = (words[1], words[2:], [])
                if words[1] in subckts:
                    raise TermsError(f"subcircuit {words[1]} defined twice")
                subckts[words[1]] = current[1:]
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current[2].append(line)
    return subckts


def split_instance(line):
    """(name, nodes, cell, params) of an X line."""
    words = line.split()
    if not words[0].startswith("x"):
        raise TermsError(f"only subcircuit instances are expected in the cells: {line!r}")
    first_param = next((i for i, w in enumerate(words) if "=" in w), len(words))
    if first_param < 3:
        raise TermsError(f"instance without nodes: {line!r}")
    return words[0], words[1:first_param - 1], words[first_param - 1], words[first_param:]


def flatten(subckts, top_line):
    """Kit devices of the top instance, each (path, nodes, cell, params), nodes named as ngspice
    names them (path.node), so that the benches' nodesets still apply."""
    devices = []

    def expand(path, cell, connections):
        ports, body = subckts[cell]
        if len(ports) != len(connections):
            raise TermsError(f"{path}: {cell} has {len(ports)} ports, {len(connections)} given")
        mapping = dict(zip(ports, connections))

        def node(name):
            if name in mapping:
                return mapping[name]
            return "0" if name in ("0", "gnd") else f"{path}.{name}"

        for line in body:
            name, nodes, child, params = split_instance(line)
            if child in subckts:
                if params or any("{" in n for n in nodes):
                    raise TermsError(f"{path}.{name}: parameters on a cell instance are not "
                                     "substituted by this flattener")
                expand(f"{path}.{name}", child, [node(n) for n in nodes])
            else:
                devices.append((f"{path}.{name}", [node(n) for n in nodes], child, params))

    name, nodes, cell, params = split_instance(top_line)
    if cell not in subckts:
        raise TermsError(f"the bench instantiates {cell}, which no cell file defines")
    expand(name, cell, nodes)
    return devices


def device_params(params):
    values = {}
    for word in params:
        key, _, value = word.partition("=")
        values[key] = value
    return values


def sigma(cell, params):
    """Kit sigma of a device: mV of Vth for MOS, % of value for resistors."""
    values = device_params(params)
    try:
        w = spice_number(values["w"]) * 1e6
        l = spice_number(values["l"]) * 1e6
    except KeyError as missing:
        raise TermsError(f"{cell} without {missing}") from None
    if cell in A_VTH_MV_UM:
        m = spice_number(values.get("m", "1"))
        return A_VTH_MV_UM[cell] / math.sqrt(m * w * l)
    if cell in A_RES_PCT_UM:
        bends = spice_number(values.get("b", "0"))
        return A_RES_PCT_UM[cell] / math.sqrt(w * l * (bends + 1))
    raise TermsError(f"no sigma for a {cell}")


def groups_at(code, groups=GROUPS):
    """The group table at a code: {group} in a name or pattern is the code's ladder group."""
    if not 0 <= code <= 63:
        raise TermsError(f"code {code} is not from 0 to 63")
    return [(name.format(group=code // 8) if "{group}" in name else name,
             pattern.replace("{group}", str(code // 8)), term, kind)
            for name, pattern, term, kind in groups]


def select(devices, groups=GROUPS):
    """{group name: [device index]}; fails on a pattern with no device, a device in two groups,
    or a device the method can't move."""
    chosen, owner = {}, {}
    for name, pattern, term, kind in groups:
        if term not in TERMS:
            raise TermsError(f"group {name!r}: unknown term {term!r}")
        if kind not in ("each", "chain", "mixed"):
            raise TermsError(f"group {name!r}: unknown kind {kind!r}")
        regex = re.compile(pattern)
        hits = [i for i, device in enumerate(devices) if regex.fullmatch(device[0])]
        if not hits:
            raise TermsError(f"group {name!r}: pattern {pattern!r} matches no device")
        for i in hits:
            path, _, cell, _ = devices[i]
            if cell not in A_VTH_MV_UM and cell not in A_RES_PCT_UM:
                raise TermsError(f"group {name!r}: {path} is a {cell}, which this run can't move")
            if i in owner:
                raise TermsError(f"{path} is in groups {owner[i]!r} and {name!r}")
            owner[i] = name
        chosen[name] = hits
    return chosen


def chains_of(devices, indices):
    """Resistors of a chain group, split by parent instance: {parent: [index]}."""
    chains = {}
    for i in indices:
        chains.setdefault(devices[i][0].rsplit(".", 1)[0], []).append(i)
    return chains


def plan(devices, chosen, groups=GROUPS):
    """The perturbation sources: [(device index moved, [device indices that share its
    sensitivity])]. MOS and resistors of kind each: one source each; the resistors of a chain
    (kinds chain and mixed): one source on the chain's first resistor."""
    sources = []
    for name, _, _, kind in groups:
        indices = chosen[name]
        resistors = [i for i in indices if devices[i][2] in A_RES_PCT_UM]
        if kind == "chain" and len(resistors) != len(indices):
            raise TermsError(f"group {name!r} is a chain but matches MOS devices")
        singles = [i for i in indices if i not in resistors] if kind != "each" else indices
        for i in singles:
            sources.append((i, [i]))
        if kind != "each":
            for members in chains_of(devices, resistors).values():
                sources.append((members[0], members))
    return sources


def deck_netlist(devices, sources):
    """The flattened netlist with one behavioural source a perturbation: source k is +1 mV at
    selector point 2k-1 and -1 mV at 2k, and 0 elsewhere."""
    moved = {i: k for k, (i, _) in enumerate(sources, 1)}
    lines = []
    for index, (path, nodes, cell, params) in enumerate(devices):
        nodes = list(nodes)
        if index in moved:
            k = moved[index]
            new = f"pert{k}"
            window = (f"{STEP_MV / 1000:g}*((abs(v(psel)-{2 * k - 1})<0.25)"
                      f"-(abs(v(psel)-{2 * k})<0.25))")
            if cell in A_VTH_MV_UM:       # raises the gate: Vth lowered by the source
                lines.append(f"bpert{k} {new} {nodes[1]} v = {window}")
                nodes[1] = new
            else:                         # adds a drop in series with terminal 1
                lines.append(f"bpert{k} {nodes[0]} {new} v = {window}")
                nodes[0] = new
        lines.append(" ".join([path] + nodes + [cell] + params))
    return "\n".join(lines) + "\n"


def volt(node):
    """The base point's voltage of a node in ngspice's control language."""
    return "0" if node == "0" else f"v({node})[0]"


def control(devices, sources):
    """The .control part: the sweep, then one 'name = value' line a figure."""
    points = 2 * len(sources)
    # no op first: the sweep's first point is the cold operating point (an op before it would
    # cost a second one)
    lines = [".control", "set num_threads=1", "set numdgt=12", f"dc vpsel 0 {points} 1",
             "let vos = 1000*(v(vsense)-v(vsref))/4",
             "let npts = length(vos)", "print npts", "let base_vos = vos[0]", "print base_vos"]
    for k in range(1, len(sources) + 1):
        lines += [f"let s_{k} = (vos[{2 * k - 1}]-vos[{2 * k}])/{2 * STEP_MV:g}", f"print s_{k}",
                  f"let c_{k} = vos[{2 * k - 1}]+vos[{2 * k}]-2*vos[0]", f"print c_{k}"]
    for _, members in sources:
        for i in members:
            path, nodes, cell, _ = devices[i]
            if cell in A_RES_PCT_UM:
                lines += [f"let d_{i} = {volt(nodes[0])}-{volt(nodes[1])}", f"print d_{i}"]
    lines += ["echo offset_terms_end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_names(devices, sources):
    names = ["npts", "base_vos"] + [f"{kind}_{k}" for k in range(1, len(sources) + 1)
                                    for kind in ("s", "c")]
    names += [f"d_{i}" for _, members in sources for i in members
              if devices[i][2] in A_RES_PCT_UM]
    return names


# --- ngspice output ----------------------------------------------------------------------------

def parse_output(text, names):
    """{name: value} from ngspice's 'name = value' lines; fails on a fatal message, a missing,
    repeated or garbled value, or output that stops before the end marker."""
    for line in text.splitlines():
        if FATAL.match(line):
            raise TermsError(f"ngspice: {line.strip()}")
    wanted = set(names)
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[1] != "=" or words[0] not in wanted:
            continue
        if len(words) != 3:
            raise TermsError(f"garbled line: {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise TermsError(f"{words[0]} is not a number: {words[2]!r}") from None
        if not math.isfinite(value):
            raise TermsError(f"{words[0]} is {value}")
        if words[0] in values:
            raise TermsError(f"{words[0]} printed twice")
        values[words[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        more = " ..." if len(missing) > 6 else ""
        raise TermsError(f"no value for {', '.join(missing[:6])}{more}")
    if "offset_terms_end" not in text:
        raise TermsError("ngspice output stops before its end")
    return values


def contributions(devices, sources, values):
    """{device index: signed offset in mV at the input for a +1 sigma shift of the device}: MOS
    for a Vth (delvto) one sigma higher, resistors for a value one sigma larger."""
    expected = 2 * len(sources) + 1
    if round(values["npts"]) != expected:
        raise TermsError(f"the sweep stopped at {values['npts']:g} of {expected} points")
    if abs(values["base_vos"]) > BASE_LIMIT_MV:
        raise TermsError(f"offset without mismatch {values['base_vos']:g} mV: the operating point "
                         "is in another state")
    result = {}
    for k, (moved, members) in enumerate(sources, 1):
        per_mv = values[f"s_{k}"]                 # mV of offset per mV of series source
        bend = values[f"c_{k}"]
        if abs(bend) > SYMMETRY * abs(2 * STEP_MV * per_mv) + SYMMETRY_FLOOR_MV:
            raise TermsError(f"{devices[moved][0]}: the offset moves by {per_mv * STEP_MV:+.4g} "
                             f"and bends by {bend:.4g} mV at +-{STEP_MV:g} mV: not linear, or a "
                             "point converged to another state")
        for i in members:
            path, _, cell, params = devices[i]
            if cell in A_VTH_MV_UM:
                result[i] = -per_mv * sigma(cell, params)
            else:                                 # 1 % of value is 1 % of its drop in series
                per_pct = per_mv * 0.01 * values[f"d_{i}"] * 1000.0
                result[i] = per_pct * sigma(cell, params)
    return result


def check_chains(devices, sources, values):
    """A chain's used segments (drop above USED_DROP of the largest) must form one simple path
    that holds the moved segment."""
    for moved, members in sources:
        if len(members) == 1:
            continue
        drops = {i: abs(values[f"d_{i}"]) for i in members}
        largest = max(drops.values())
        used = [i for i in members if drops[i] > USED_DROP * largest]
        parent = devices[moved][0].rsplit(".", 1)[0]
        if moved not in used:
            raise TermsError(f"chain {parent}: the moved segment {devices[moved][0]} is unused; "
                             "make the group kind 'each'")
        degree = {}
        for i in used:
            for node in devices[i][1][:2]:
                degree[node] = degree.get(node, 0) + 1
        ends = [n for n, d in degree.items() if d == 1]
        if any(d > 2 for d in degree.values()) or len(ends) != 2 or len(degree) != len(used) + 1:
            raise TermsError(f"chain {parent}: its used segments are not one series path")


# --- tables ------------------------------------------------------------------------------------

def rss(numbers):
    return math.sqrt(sum(x * x for x in numbers))


def share(contrib, indices):
    return rss(contrib[i] for i in indices)


def change(contrib_t, contrib_ref, indices):
    return rss(contrib_t[i] - contrib_ref[i] for i in indices)


def summarise(chosen, results, groups=GROUPS, temps=TEMPS):
    """Rows {group: {column: mV}} and term rows, from results[(range, temp)] = contributions."""
    rows = {}
    for name, _, term, _ in groups:
        indices = chosen[name]
        row = {}
        for rng in RANGES:
            ref = results[(rng, 27)]
            row[f"r{rng}"] = share(ref, indices)
            for temp in temps[1:]:
                row[f"r{rng}_{temp}"] = change(results[(rng, temp)], ref, indices)
        row["r1_r0"] = change(results[(1, 27)], results[(0, 27)], indices)
        rows[name] = row
    return rows


def combine(rows, names):
    keys = rows[names[0]].keys()
    return {key: rss(rows[n][key] for n in names) for key in keys}


def columns_of(temps):
    """(key, heading) of the table's columns for the temperatures run (27 C first)."""
    columns = []
    for rng in RANGES:
        columns.append((f"r{rng}", f"R{rng} 27 C"))
        columns += [(f"r{rng}_{temp}", f"R{rng} to {temp} C") for temp in temps[1:]]
    return columns + [("r1_r0", "R1 against R0")]


def table(rows, chosen, circuit, code, check=None, groups=GROUPS, temps=TEMPS):
    """The group and term tables at one code."""
    keys, headings = zip(*columns_of(temps))
    columns = list(keys)
    head = "| group | term | devices | " + " | ".join(headings) + " |"
    rule = "|---|---|---:|" + "---:|" * len(columns)
    out = [f"Offset terms at zero current, mV sigma at the input: tt without mismatch, "
           f"{CONDITIONS['vdd']} V, code {code}, trim {CONDITIONS['trim']}, "
           f"{CONDITIONS['vrail']} V rail through tank 1; circuit: {circuit}.",
           "Columns: the share at 27 C" + (", and what a trim at 27 C leaves at " + " and ".join(
               f"{temp}" for temp in temps[1:]) + " C (the RSS of each device's change of "
               "contribution)" if temps[1:] else "") + "; R1 against R0 is the same between the "
           "ranges at 27 C.", "", head, rule]
    fmt = lambda row: " | ".join(f"{row[c]:.3f}" for c in columns)
    for name, _, term, _ in groups:
        out.append(f"| {name} | {term} | {len(chosen[name])} | {fmt(rows[name])} |")
    out += ["", "| term | raw budget | residual budget | " + " | ".join(headings) + " | verdict |",
            "|---|---:|---:|" + "---:|" * len(columns) + "---|"]
    for term, (label, raw, residual) in TERMS.items():
        names = [g[0] for g in groups if g[2] == term]
        if not names:
            continue
        total = combine(rows, names)
        worst_raw = max(total["r0"], total["r1"])
        residuals = [total[c] for c in columns if "_" in c and c != "r1_r0"]
        verdict = ["raw over" if worst_raw > raw else "raw within"]
        if residuals:
            verdict.append("residual over" if max(residuals) > residual else "residual within")
        out.append(f"| {term}: {label} | {raw:g} | {residual:g} | {fmt(total)} | "
                   f"{', '.join(verdict)} |")
    total = combine(rows, [g[0] for g in groups])
    out.append(f"| all groups | | | {fmt(total)} | |")
    if check:
        samples, mean, spread = check
        out += ["", f"Mismatch check: {samples} samples of the kit's mismatch models (seeds 1 to "
                f"{samples}, range 0, 27 C, code {code}, every device and its mobility too): "
                f"mean {mean:.2f} mV, "
                f"sigma {spread:.2f} mV (+-{100 / math.sqrt(2 * (samples - 1)):.0f} % for "
                f"{samples} samples), against {total['r0']:.2f} mV from the groups."]
    return "\n".join(out) + "\n"


def summary(per_code, groups_by_code):
    """Each term and the whole sum at each code, the larger of the two ranges at 27 C, against
    the raw budgets: {code: rows} from summarise, {code: group table}."""
    codes = sorted(per_code)
    out = ["Raw offset by code, mV sigma at the input, the larger of range 0 and range 1 at 27 C:",
           "", "| term | raw budget | " + " | ".join(f"code {c}" for c in codes) + " | over at |",
           "|---|---:|" + "---:|" * len(codes) + "---|"]

    def line(label, budget, names_at):
        worst = {c: max(combine(per_code[c], names_at(c))[k] for k in ("r0", "r1")) for c in codes}
        over = [str(c) for c in codes if worst[c] > budget]
        return (f"| {label} | {budget:g} | " + " | ".join(f"{worst[c]:.3f}" for c in codes)
                + f" | {', '.join(over) if over else 'none'} |")

    for term, (label, raw, _) in TERMS.items():
        names = lambda c, term=term: [g[0] for g in groups_by_code[c] if g[2] == term]
        if all(names(c) for c in codes):
            out.append(line(f"{term}: {label}", raw, names))
    out.append(line("all groups", RAW_TOTAL_MV, lambda c: [g[0] for g in groups_by_code[c]]))
    return "\n".join(out) + "\n"


# --- runs --------------------------------------------------------------------------------------

def kit_root():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root if (root / "libs.tech").is_dir() else root / "ihp-sg13g2"


def read_sources(rev):
    """Texts of the cell files and benches: the work tree, or the commit rev."""
    if rev is None:
        cells = [p.read_text() for p in sorted((ROOT / "ip").glob("*.spice"))]
        bench = {name: (ROOT / "benches" / name).read_text()
                 for name in ("offset.sp", "pins.inc", "nodeset.inc")}
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches"], cwd=ROOT,
                               capture_output=True, text=True).stdout.strip()
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip()
        return cells, bench, f"work tree at {head}{' with changes' if dirty else ''}"

    def show(path):
        done = subprocess.run(["git", "show", f"{rev}:{path}"], cwd=ROOT, capture_output=True,
                              text=True)
        if done.returncode:
            raise TermsError(f"git show {rev}:{path}: {done.stderr.strip()}")
        return done.stdout

    names = subprocess.run(["git", "ls-tree", "--name-only", rev, "ip/"], cwd=ROOT,
                           capture_output=True, text=True).stdout.split()
    cells = [show(n) for n in sorted(names) if n.endswith(".spice")]
    if not cells:
        raise TermsError(f"no cell files in ip/ at {rev}")
    bench = {name: show(f"benches/{name}") for name in ("offset.sp", "pins.inc", "nodeset.inc")}
    commit = subprocess.run(["git", "rev-parse", "--short", rev], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    return cells, bench, f"commit {commit}"


def bench_circuit(offset_sp):
    """The circuit lines of benches/offset.sp: (the nanosense instance line, the other lines)."""
    lines = logical_lines(offset_sp)[1:]
    try:
        lines = lines[:lines.index(".control")]
    except ValueError:
        raise TermsError("benches/offset.sp has no .control section") from None
    top = [line for line in lines if line.startswith("x") and line.split()[-1] == "nanosense"]
    if len(top) != 1:
        raise TermsError("benches/offset.sp must hold one nanosense instance")
    rest = [line for line in lines if line != top[0] and not line.startswith(".include")
            and line != ".end"]
    return top[0], rest


def set_params(lines, values):
    """The bench's .param lines with the run's values in place of the bench's own."""
    out, seen = [], set()
    for line in lines:
        if line.startswith(".param"):
            words = []
            for word in line.split()[1:]:
                key, _, _ = word.partition("=")
                if key in values:
                    word = f"{key}={values[key]:g}"
                    seen.add(key)
                words.append(word)
            line = ".param " + " ".join(words)
        out.append(line)
    missing = set(values) - seen
    if missing:
        raise TermsError(f"benches/offset.sp sets no {', '.join(sorted(missing))}")
    return out


def write_case(folder, rng, temp, circuit, ctl, code, seed=None):
    """A case's deck; with a seed, the kit's mismatch sections and the netlist without sources."""
    folder.mkdir(parents=True, exist_ok=True)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    params = set_params(circuit, dict(CONDITIONS, range=rng, code=code))
    mm = "" if seed is None else "_mismatch"
    deck = [f"offset terms: code {code}, range {rng}, {temp} C" + ("" if seed is None else f", seed {seed}"),
            f".lib {models}/cornerMOShv.lib mos_tt{mm}", f".lib {models}/cornerRES.lib res_typ{mm}",
            f".lib {models}/cornerCAP.lib cap_typ{mm}", f".lib {models}/cornerDIO.lib dio_tt",
            OPTIONS, f".temp {temp}"]
    if seed is not None:
        deck += [f".option seed={seed}", ".include ../plain.cir"]
    else:
        deck += [".include ../flat.cir"]
    deck += [".include ../pins.inc", ".include ../nodeset.inc"] + params + ["vpsel psel 0 0"]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n" + ctl)


MC_CONTROL = """.control
set num_threads=1
set numdgt=12
op
let vos = 1000*(v(vsense)-v(vsref))/4
print vos
echo offset_terms_end
.endc
.end
"""


def mismatch_check(samples, devices, circuit, out, code):
    """Offset of fixed-seed mismatch samples (seeds 1..N, range 0, 27 C): mean and sigma, mV."""
    (out / "plain.cir").write_text(deck_netlist(devices, []))

    def sample(seed):
        folder = out / f"mc_seed{seed}"
        write_case(folder, 0, 27, circuit, MC_CONTROL, code, seed=seed)
        try:
            return parse_output(run_case(folder, f"mismatch seed {seed}"), ["vos"])["vos"]
        except TermsError as error:
            raise TermsError(f"mismatch seed {seed}: {error}") from None

    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        offsets = list(pool.map(sample, range(1, samples + 1)))
    mean = sum(offsets) / len(offsets)
    spread = math.sqrt(sum((x - mean) ** 2 for x in offsets) / (len(offsets) - 1))
    return mean, spread


RUNNING = {}          # ngspice processes of this run, by pid, stopped when another case fails
STOP = []


def run_case(folder, label):
    if STOP:
        raise TermsError("not started: another case failed")
    start = time.monotonic()
    log(f"{label}: ngspice started")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent))
    with open(folder / "ngspice.log", "w") as out:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out,
                                   stderr=subprocess.STDOUT, env=env)
        RUNNING[process.pid] = process
        code = process.wait()
        del RUNNING[process.pid]
    log(f"{label}: ngspice done in {time.monotonic() - start:.0f} s")
    text = (folder / "ngspice.log").read_text(errors="replace")
    if code:
        raise TermsError(f"ngspice exit {code}, see {folder / 'ngspice.log'}")
    return text


def stop_running():
    STOP.append(True)
    for process in list(RUNNING.values()):
        process.terminate()


def numbers(text, kind):
    """A comma-separated list of whole numbers."""
    try:
        return tuple(int(word) for word in text.split(","))
    except ValueError:
        raise TermsError(f"{kind} {text!r} is not a list of whole numbers") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--rev", help="take ip/ and benches/ from this commit, not the work tree")
    parser.add_argument("--out", type=pathlib.Path, default=OUT)
    parser.add_argument("--mc", type=int, default=20, metavar="N",
                        help="fixed-seed mismatch samples to compare with the total "
                        "(seeds 1..N, range 0, 27 C, the last code; 0: none)")
    parser.add_argument("--codes", default=",".join(map(str, CODES)),
                        help="codes to split, comma-separated (default: 0 and each group's top code)")
    parser.add_argument("--temps", default=",".join(map(str, TEMPS)),
                        help="temperatures, comma-separated, 27 among them (27 alone: no residuals)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        codes = numbers(args.codes, "--codes")
        temps = numbers(args.temps, "--temps")
        if 27 not in temps or len(set(temps)) != len(temps) or len(set(codes)) != len(codes):
            raise TermsError("--temps must hold 27, and neither list a value twice")
        temps = (27,) + tuple(t for t in temps if t != 27)
        cells, bench, circuit_name = read_sources(args.rev)
        top, circuit = bench_circuit(bench["offset.sp"])
        devices = flatten(read_subckts(cells), top)
        plans = {}
        for code in codes:
            groups = groups_at(code)
            chosen = select(devices, groups)
            sources = plan(devices, chosen, groups)
            folder = args.out / f"code{code}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "flat.cir").write_text(deck_netlist(devices, sources))
            (folder / "pins.inc").write_text(bench["pins.inc"])
            (folder / "nodeset.inc").write_text(bench["nodeset.inc"])
            plans[code] = (groups, chosen, sources, control(devices, sources),
                           expected_names(devices, sources))
        log(f"{circuit_name}: {len(devices)} devices, {sum(map(len, chosen.values()))} in "
            f"{len(GROUPS)} groups, {len(sources)} perturbations a run, codes "
            f"{', '.join(map(str, codes))}")
        cases = [(code, rng, temp) for code in codes for rng in RANGES for temp in temps]
        results = {code: {} for code in codes}

        def one(case):
            code, rng, temp = case
            _, _, sources, ctl, names = plans[code]
            label = f"code {code}, range {rng}, {temp} C"
            folder = args.out / f"code{code}" / f"r{rng}_t{temp}"
            write_case(folder, rng, temp, circuit, ctl, code)
            try:
                values = parse_output(run_case(folder, label), names)
                check_chains(devices, sources, values)
                contrib = contributions(devices, sources, values)
            except TermsError as error:
                raise TermsError(f"{label}: {error}") from None
            log(f"{label}: offset without mismatch {values['base_vos']:.3f} mV")
            return case, values, contrib

        with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
            futures = [pool.submit(one, case) for case in cases]
            try:
                for future in concurrent.futures.as_completed(futures):
                    (code, rng, temp), values, contrib = future.result()
                    results[code][rng, temp] = contrib
                    write_devices(args.out / f"code{code}" / f"devices_r{rng}_t{temp}.csv",
                                  devices, plans[code][1], contrib, values)
            except TermsError:
                for future in futures:
                    future.cancel()
                stop_running()
                raise
        per_code = {code: summarise(plans[code][1], results[code], plans[code][0], temps)
                    for code in codes}
        check = None
        if args.mc:
            if args.mc < 2:
                raise TermsError("--mc needs at least 2 samples")
            check = (args.mc,) + mismatch_check(args.mc, devices, circuit,
                                                args.out / f"code{codes[-1]}", codes[-1])
        parts = [table(per_code[code], plans[code][1], circuit_name, code,
                       check if code == codes[-1] else None, plans[code][0], temps)
                 for code in codes]
        parts.append(summary(per_code, {code: plans[code][0] for code in codes}))
        parts.append(f"{len(cases) + (check[0] if check else 0)} ngspice runs, "
                     f"{(time.monotonic() - start) / 60:.1f} min wall.\n")
        text = "\n".join(parts)
    except TermsError as error:
        print(f"offset-terms: FAILED: {error}", file=sys.stderr)
        return 1
    (args.out / "table.md").write_text(text)
    print(text, end="")
    return 0


def write_devices(path, devices, chosen, contrib, values):
    lines = ["group,device,cell,sigma,contribution_mV"]
    for name, indices in chosen.items():
        for i in indices:
            path_, _, cell, params = devices[i]
            lines.append(f"{name},{path_},{cell},{sigma(cell, params):.5g},{contrib[i]:.6g}")
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
