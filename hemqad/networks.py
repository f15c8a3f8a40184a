"""Capacitors of the filter's and the hold's switched-capacitor networks, read from a netlist
(extracted or schematic): the MIM units between each pair of nets, and every other capacitor on
each net."""

import collections
import re
from pathlib import Path

from .core_nodes import MIM, MIM_CA, MIM_DW, NetlistError, joined_lines, mim_capacitance, number, parse, subckt_text

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("biquad_input", "biquad_network", "shbuf_network")

# the levels above keep estimated loads of the wires between the networks and the OTAs
ABOVE = {"biquad": ROOT / "blocks" / "biquad.spice", "shbuf": ROOT / "blocks" / "shbuf.spice"}

# capacitor of each name: (cell, top plate, bottom plate) on the P side, and its design value in units
CAPACITORS = {
    "input_a": ("biquad_input", "a_sum_{s}", "a_in_{s}", 2),
    "input_b": ("biquad_input", "b_sum_{s}", "b_in_{s}", 2),
    "loop": ("biquad_network", "loop_sum_{s}", "loop_in_{s}", 1),
    "integrator1": ("biquad_network", "sum1{s}", "v1{s}", 11),
    "forward": ("biquad_network", "fwd_sum_{s}", "fwd_in_{s}", 2),
    "damping": ("biquad_network", "damp_sum_{s}", "damp_in_{s}", 2),
    "integrator2": ("biquad_network", "sum2{s}", "out{s}", 8),
    "hold1": ("shbuf_network", "h1_sum_{s}", "h1_in_{s}", 1),
    "hold2": ("shbuf_network", "h2_sum_{s}", "h2_in_{s}", 1),
}


def mim_pairs(text, ca=MIM_CA, dw=MIM_DW):
    """MIM capacitance between each (top, bottom) pair of nets of one subcircuit (F), and the units."""
    values, units = collections.defaultdict(float), collections.Counter()
    for line in joined_lines(text):
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        nets = [field.lower() for field in fields[1:] if "=" not in field]
        if not nets or not nets[-1].endswith(MIM):
            continue
        params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        if len(nets) != 3 or "w" not in params or "l" not in params:
            raise NetlistError(f"a MIM capacitor needs two nets, w and l: {line}")
        if "m" in params or "mult" in params:
            raise NetlistError(f"a MIM capacitor with a multiplier: {line}")
        pair = (nets[0], nets[1])
        values[pair] += mim_capacitance(number(params["w"]), number(params["l"]), ca, dw)
        units[pair] += 1
    return dict(values), units


def read(netlist_text, ca=MIM_CA, dw=MIM_DW):
    """Per network: (MIM pairs, units per pair, other capacitance on each net, capacitance between nets)."""
    found = {}
    for cell in CELLS:
        text = subckt_text(netlist_text, cell)
        pairs, units = mim_pairs(text, ca, dw)
        totals, _, between = parse(text)
        found[cell] = (pairs, units, dict(totals), dict(between))
    return found


def wire_loads(path):
    """Estimated wire loads of a level above by net (F), the cw_ lines to vss."""
    loads = {}
    for line in joined_lines(Path(path).read_text()):
        fields = line.split()
        if fields[0].lower().startswith("cw_"):
            if len(fields) != 4 or fields[2].lower() != "vss":
                raise NetlistError(f"{path}: a wire load must be NAME NET vss VALUE: {line}")
            loads[fields[1].lower()] = number(fields[3])
    return loads


def plates(name, side):
    cell, top, bottom, _ = CAPACITORS[name]
    return cell, top.format(s=side), bottom.format(s=side)


def capacitor(networks, name, side="p"):
    """A named capacitor on one side (F) and its unit count: its MIM units and whatever else the
    netlist puts between its two plates."""
    cell, top, bottom = plates(name, side)
    pairs, units, _, between = networks[cell]
    if (top, bottom) not in pairs:
        raise NetlistError(f"{cell}: no MIM capacitor from {top} to {bottom}")
    return pairs[top, bottom] + between.get(frozenset((top, bottom)), 0.0), units[top, bottom]


def net_load(networks, cell, net):
    """Capacitance on a net of a network other than the named capacitors it is a plate of (F):
    wiring, coupling and junction-free parasitics."""
    _, _, totals, between = networks[cell]
    load = totals.get(net, 0.0)
    for name in CAPACITORS:
        for side in "pn":
            owner, top, bottom = plates(name, side)
            if owner == cell and net in (top, bottom):
                load -= between.get(frozenset((top, bottom)), 0.0)
    return load


def ratios(networks, c9=None):
    """Each ratio that sets the filter and the hold on the P side, by label; with c9 (F) also the
    input halves against it."""
    value = {name: capacitor(networks, name)[0] for name in CAPACITORS}
    found = {"damping/forward": value["damping"] / value["forward"],
             "forward/integrator2": value["forward"] / value["integrator2"],
             "damping/integrator2": value["damping"] / value["integrator2"],
             "loop/integrator1": value["loop"] / value["integrator1"],
             "input_a/input_b": value["input_a"] / value["input_b"],
             "hold1/hold2": value["hold1"] / value["hold2"]}
    if c9 is not None:
        found["input_a/c9"] = value["input_a"] / c9
        found["input_b/c9"] = value["input_b"] / c9
    return found


def unit_counts(networks):
    """(found, design) unit count of every named capacitor on both sides."""
    return {f"{name} {side.upper()}": (capacitor(networks, name, side)[1], CAPACITORS[name][3])
            for name in CAPACITORS for side in "pn"}


def is_extracted(text, cell):
    """Whether a network's subcircuit is Magic's extraction rather than the schematic."""
    return re.search(rf"(?im)^\*\s*{cell}, extracted by Magic", text) is not None


def schematic_text():
    """The three networks' schematics as one netlist."""
    return "\n".join((ROOT / "blocks" / f"{cell}.spice").read_text() for cell in CELLS)
