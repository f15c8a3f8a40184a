"""Node totals of the drawn core, from the netlist that signoff extract writes."""
import collections
from pathlib import Path

import pytest

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted" / "qdac_core.spice"
CHAINS = {side: [f"{side}r"] + [f"{side}{bit}" for bit in range(10)] for side in "pn"}

# the specification's budget for the last three nodes of each chain (fF)
LIMITS = {("9", "8"): 0.38, ("8", "7"): 0.76}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    try:
        return float(text)
    except ValueError:
        pass
    if text[-1:].lower() in SCALE:
        try:
            return float(text[:-1]) * SCALE[text[-1].lower()]
        except ValueError:
            pass
    raise NetlistError(f"not a number: {text}")


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(text):
    """Capacitance on each net (F) and the device terminals on each net."""
    totals = collections.defaultdict(float)
    terminals = collections.defaultdict(list)
    inside = False
    for line in joined_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside or head.startswith("."):
            continue
        elif head[0] == "c":
            if len(fields) < 4:
                raise NetlistError(f"capacitor without a value: {line}")
            value = number(fields[3])
            if value < 0:
                raise NetlistError(f"negative capacitance: {line}")
            totals[fields[1]] += value
            totals[fields[2]] += value
        elif head[0] == "x":
            nets = [field for field in fields[1:] if "=" not in field]
            params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            if len(nets) < 3:
                raise NetlistError(f"device without a model: {line}")
            model, nets = nets[-1], nets[:-1]
            size = tuple(number(params[key]) for key in ("w", "l") if key in params)
            if model.endswith("cap_mim_m3_1"):
                terminals[nets[0]].append((model, "top", size))
                terminals[nets[1]].append((model, "bottom", size))
                continue
            if len(nets) != 4:
                raise NetlistError(f"a MOSFET needs four nets: {line}")
            try:
                drain = tuple(number(params[key]) for key in ("ad", "pd"))
                source = tuple(number(params[key]) for key in ("as", "ps"))
            except KeyError as missing:
                raise NetlistError(f"no {missing} on: {line}") from None
            for net, role, junction in ((nets[0], "diffusion", drain), (nets[1], "gate", ()),
                                        (nets[2], "diffusion", source)):
                terminals[net].append((model, role, size + junction))
        else:
            raise NetlistError(f"unknown line: {line}")
    if not totals:
        raise NetlistError("no capacitors")
    return totals, terminals


@pytest.fixture(scope="module")
def extracted():
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run make extract")
    return parse(EXTRACTED.read_text())


@pytest.mark.parametrize("side", "pn")
def test_last_nodes_within_budget(extracted, side):
    totals, _ = extracted
    femto = {node[1:]: totals[node] * 1e15 for node in CHAINS[side]}
    missing = [node for node in CHAINS[side] if node not in totals]
    assert not missing, f"no capacitance on {missing}"
    for (upper, lower), limit in LIMITS.items():
        difference = abs(femto[upper] - femto[lower])
        assert difference <= limit, f"|C{upper} - C{lower}| on {side} is {difference:.3f} fF, limit {limit}"


@pytest.mark.parametrize("side", "pn")
def test_every_node_carries_the_same_devices(extracted, side):
    _, terminals = extracted
    reference = sorted(terminals[CHAINS[side][0]])
    assert len(reference) == 9, f"{CHAINS[side][0]} carries {len(reference)} terminals"
    for node in CHAINS[side][1:]:
        assert sorted(terminals[node]) == reference, f"{node} differs from {CHAINS[side][0]}"


SMALL = """\
* two nodes and a switch
.subckt tiny a b vss vdd g
X0 a vss sky130_fd_pr__cap_mim_m3_1 l=22 w=22
X1 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29
+ ps=2.58 w=1 l=0.15
C0 a vss 1.5f
C1 a b 2e-16
C2 b vss 0.25f
.ends
"""


def test_parser_totals_each_net():
    totals, terminals = parse(SMALL)
    assert totals["a"] == pytest.approx(1.7e-15)
    assert totals["b"] == pytest.approx(0.45e-15)
    assert totals["vss"] == pytest.approx(1.75e-15)
    assert sorted(role for _, role, _ in terminals["a"]) == ["diffusion", "top"]
    assert terminals["g"] == [("sky130_fd_pr__nfet_01v8_lvt", "gate", (1.0, 0.15))]


def test_swapped_nodes_swap_the_difference(tmp_path):
    for upper, lower in ((1.0, 1.5), (1.5, 1.0)):
        totals, _ = parse(f".subckt t x y vss\nC0 x vss {upper}f\nC1 y vss {lower}f\n.ends\n")
        assert (totals["x"] - totals["y"]) * 1e15 == pytest.approx(upper - lower)


def test_unequal_junctions_are_seen():
    uneven = SMALL.replace("as=0.29", "as=0.3")
    _, even = parse(SMALL)
    _, odd = parse(uneven)
    assert sorted(even["b"]) != sorted(odd["b"])


@pytest.mark.parametrize("line", ["C9 a vss", "C9 a vss 1.5q", "X9 a b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
                                  "R9 a b 100", "C9 a vss -1f"])
def test_garbled_line_fails(line):
    with pytest.raises(NetlistError):
        parse(SMALL.replace(".ends", line + "\n.ends"))


def test_empty_netlist_fails():
    with pytest.raises(NetlistError):
        parse("* nothing\n")
