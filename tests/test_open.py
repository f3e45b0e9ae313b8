import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
PROBE = re.compile(r"^(vp|vs|ip)_(\w+) ")


def cards(path, subckt):
    """The lines of one subcircuit, continuations joined, without comments."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line.strip())
    body = []
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", subckt]:
            inside = True
            body.append(" ".join(words[2:]))
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            body.append(line)
    assert body, f"no subcircuit {subckt} in {path}"
    return body


def opened():
    """The top's lines without the probes, the probes, and the net that each probe adds, with the
    net of the top that it belongs to."""
    top_nets = {word for line in cards(ROOT / "ip" / "nanosense.spice", "nanosense") for word in line.split()}
    body = cards(ROOT / "benches" / "open.inc", "nanosense_open")
    probes = [(PROBE.match(line).groups(), line.split()) for line in body if PROBE.match(line)]
    rest = [line for line in body if not PROBE.match(line)]
    sides = {}
    for (kind, loop), words in probes:
        if kind in ("vp", "vs"):
            assert words[1] == f"t_{loop}", words
            sides.setdefault(loop, []).append(words[2])
    tie = {}
    for loop, (back, forward) in sides.items():
        added = [net for net in (back, forward) if net not in top_nets]
        assert len(added) == 1, (loop, back, forward)
        tie[added[0]] = forward if added[0] == back else back
    return rest, probes, tie


def test_the_opened_top_is_the_top_with_its_probes_shorted():
    top = cards(ROOT / "ip" / "nanosense.spice", "nanosense")
    rest, _, tie = opened()
    shorted = [" ".join(tie.get(word, word) for word in line.split()) for line in rest]
    assert shorted == top


def test_every_loop_has_a_whole_probe_on_a_net_of_its_own():
    rest, probes, tie = opened()
    loops = {}
    for (kind, loop), words in probes:
        loops.setdefault(loop, set()).add(kind)
        if kind == "ip":
            assert words[1:3] == ["avss", f"t_{loop}"], words
    assert loops == {loop: {"vp", "vs", "ip"} for loop in "rabcdu"}
    for net in tie:
        assert sum(line.split().count(net) for line in rest) == 1
