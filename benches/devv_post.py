"""devv: the largest terminal-to-terminal voltage of any hv MOS"""
import os
import pathlib
import re
import sys

import numpy as np

MOS = {"sg13_hv_nmos", "sg13_hv_pmos"}
# kit cells with no MOS inside; any other cell the netlist does not define is a fault
PASSIVE = {"rhigh", "rppd", "rsil", "cap_cmim", "cap_rfcmim", "isolbox", "cparasitic",
           "dantenna", "dpantenna", "ntap1", "ptap1", "schottky_nbl1"}
TERMINALS = "dgsb"
PAIRS = [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]
GROUND = {"0", "gnd"}


class DevvError(Exception):
    pass


def read_raw(path):
    """(names, values[points, variables]) of a real ngspice raw file, binary or ASCII."""
    try:
        data = pathlib.Path(path).read_bytes()
    except OSError as problem:
        raise DevvError(f"{path}: {problem.strerror}") from None
    count, points, names, at = None, None, [], 0
    while True:
        end = data.find(b"\n", at)
        if end < 0:
            raise DevvError(f"{path}: the header ends before its data")
        line = data[at:end].decode("ascii", "replace").strip()
        at = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags" and "complex" in value.lower():
            raise DevvError(f"{path}: complex data, not a transient")
        if key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None or points is None:
                raise DevvError(f"{path}: no counts before the variables")
            for _ in range(count):
                end = data.find(b"\n", at)
                words = data[at:end].decode("ascii", "replace").split()
                at = end + 1
                if end < 0 or len(words) < 3 or words[0] != str(len(names)):
                    raise DevvError(f"{path}: variable {len(names)} is garbled")
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or not points:
        raise DevvError(f"{path}: no variables or no points")
    if key == "binary":
        body = data[at:]
        if len(body) < 8 * count * points:
            raise DevvError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        words = data[at:].decode("ascii", "replace").split()
        values = np.empty((points, count))
        try:
            for point in range(points):
                row = words[point * (count + 1):(point + 1) * (count + 1)]
                if len(row) != count + 1 or int(row[0]) != point:
                    raise ValueError
                values[point] = [float(word) for word in row[1:]]
        except ValueError:
            raise DevvError(f"{path}: point {point} is garbled or missing") from None
    if not np.all(np.isfinite(values)):
        raise DevvError(f"{path}: values that are not finite")
    return names, values


def logical_lines(text):
    """Netlist lines with continuations joined, comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s[;$]|^\s*\*", raw)[0].rstrip()
        if not line.strip():
            continue
        if line.startswith("+"):
            if not lines:
                raise DevvError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """({subcircuit: (ports, instances)}, top instances); an instance is (name, nodes, cell)."""
    cells, top, inside, control = {}, [], None, False
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif control:
            continue
        elif words[0] == ".subckt":
            if inside is not None:
                raise DevvError(f"subcircuit {words[1]} opens inside {inside}")
            inside = words[1]
            cells[inside] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if inside is None:
                raise DevvError("an .ends without its .subckt")
            inside = None
        elif words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise DevvError(f"instance {words[0]} names no cell")
            (cells[inside][1] if inside else top).append((words[0], nodes[:-1], nodes[-1]))
    if inside is not None:
        raise DevvError(f"subcircuit {inside} has no .ends")
    return cells, top


def devices(text):
    """[(flat name, [d, g, s, b] flat nodes)] of every hv MOS under the top instances."""
    cells, top = parse(text)
    found = []

    def expand(path, nodes, cell):
        if cell in MOS:
            if len(nodes) != 4:
                raise DevvError(f"{path} has {len(nodes)} terminals, not 4")
            found.append((path, nodes))
            return
        if cell in PASSIVE:
            return
        if cell not in cells:
            raise DevvError(f"{path} is a {cell}, which the netlist does not define")
        ports, inner = cells[cell]
        if len(ports) != len(nodes):
            raise DevvError(f"{path} gives {cell} {len(nodes)} nodes for {len(ports)} ports")
        local = dict(zip(ports, nodes))
        for name, given, sub in inner:
            flat = [local.get(node, node if node in GROUND else f"{path}.{node}") for node in given]
            expand(f"{path}.{name}", flat, sub)

    for name, nodes, cell in top:
        expand(name, nodes, cell)
    if not found:
        raise DevvError("the netlist holds no hv MOS")
    return found


def across(names, values, found):
    """[device, pair] array of the largest |V(a) - V(b)| over the run, and [device, pair] of its time
    index."""
    column = {}
    for index, name in enumerate(names):
        column[re.sub(r"^v\((.*)\)$", r"\1", name)] = index
    if "time" not in column:
        raise DevvError("the raw file has no time")
    zero = values.shape[1]
    table = np.hstack([values, np.zeros((values.shape[0], 1))])
    index = np.empty((len(found), 4), dtype=int)
    for row, (path, nodes) in enumerate(found):
        for place, node in enumerate(nodes):
            if node in GROUND:
                index[row, place] = zero
            elif node in column:
                index[row, place] = column[node]
            else:
                raise DevvError(f"the raw file lacks node {node} of {path}")
    largest = np.empty((len(found), len(PAIRS)))
    when = np.empty((len(found), len(PAIRS)), dtype=int)
    for place, (a, b) in enumerate(PAIRS):
        pair = np.abs(table[:, index[:, a]] - table[:, index[:, b]])
        when[:, place] = np.argmax(pair, axis=0)
        largest[:, place] = pair[when[:, place], np.arange(len(found))]
    return largest, table[when, column["time"]]


def pair_name(place):
    a, b = PAIRS[place]
    return TERMINALS[a] + "-" + TERMINALS[b]


def worst(names, values, found):
    """(volts, device, pair, time) of the largest terminal-to-terminal voltage."""
    largest, times = across(names, values, found)
    row, place = np.unravel_index(np.argmax(largest), largest.shape)
    return float(largest[row, place]), found[row][0], pair_name(place), float(times[row, place])


def over(names, values, found, limit):
    """[(volts, device, pair)] of every device whose largest pair exceeds limit, largest first."""
    largest, _ = across(names, values, found)
    listed = []
    for row, (path, _) in enumerate(found):
        place = int(np.argmax(largest[row]))
        if largest[row, place] > limit:
            listed.append((float(largest[row, place]), path, pair_name(place)))
    return sorted(listed, reverse=True)


def main(argv):
    """vmax_v over every hv MOS, its four terminals' six pairs and every time point of devv.raw,
    with the run's deck and cells as the netlist; or of a raw file and a netlist given as
    arguments."""
    try:
        if len(argv) == 3:
            raw, netlists = argv[1], [argv[2]]
        else:
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            raw, netlists = folder / "devv.raw", [os.environ["SIGNOFF_NETLIST"], folder / "run.sp"]
        text = ""
        for path in netlists:
            try:
                text += pathlib.Path(path).read_text() + "\n"
            except OSError as problem:
                raise DevvError(f"{path}: {problem.strerror}") from None
        names, values = read_raw(raw)
        found = devices(text)
        volts, device, pair, time = worst(names, values, found)
        for other, name, which in over(names, values, found, 3.6)[:40]:
            print(f"devv over 3.6 V: {name} {which} {other:.3f} V")
        print(f"devv worst: {device} {pair} at {time * 1e6:.4f} us of {len(found)} hv MOS")
        print(f"vmax_v = {volts:.4f}")
    except (KeyError, DevvError) as problem:
        sys.exit(f"devv_post: {problem}")


if __name__ == "__main__":
    main(sys.argv)
