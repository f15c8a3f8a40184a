"""Node totals of the core's chains, read from its netlist (extracted or schematic)."""

import collections
import re

CHAINS = {side: [f"{side}r"] + [f"{side}{bit}" for bit in range(10)] for side in "pn"}
MIM = "cap_mim_m3_1"

# hi, hib, lo and lob of each bit, the share gates and the reset pair
CONTROL = re.compile(r"(hi|hib|lo|lob)\d|q\d[hb]|rstb?")
CONTROL_COUNT = 50

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# kit values of the MIM model at nominal: capacitance per area (F/um2) and the edge added to w and l (um)
MIM_CA = 2e-15
MIM_DW = 0.15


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
    """Logical lines, with continuations joined and comments (whole-line and after $ or ;) dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw)[0].strip()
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
    """Capacitance on each net (F), the device terminals on each net, and the capacitance between each pair of nets."""
    totals = collections.defaultdict(float)
    terminals = collections.defaultdict(list)
    pairs = collections.defaultdict(float)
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
            if fields[1] != fields[2]:
                pairs[frozenset(fields[1:3])] += value
        elif head[0] == "x":
            nets = [field for field in fields[1:] if "=" not in field]
            params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            if len(nets) < 3:
                raise NetlistError(f"device without a model: {line}")
            model, nets = nets[-1], nets[:-1]
            size = tuple(number(params[key]) for key in ("w", "l") if key in params)
            if model.endswith(MIM):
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
    if not totals and not terminals:
        raise NetlistError("no devices and no capacitors")
    return totals, terminals, pairs


def worst_coupling(totals, pairs, count=CONTROL_COUNT):
    """Largest capacitance from one control line into another over the victim's total: (fraction, victim, aggressor)."""
    lines = sorted(net for net in totals if CONTROL.fullmatch(net))
    if len(lines) != count:
        raise NetlistError(f"{len(lines)} control lines, expected {count}")
    worst = (0.0, None, None)
    for victim in lines:
        if totals[victim] <= 0:
            raise NetlistError(f"no capacitance on {victim}")
        for aggressor in lines:
            if aggressor != victim:
                fraction = pairs.get(frozenset((victim, aggressor)), 0.0) / totals[victim]
                if fraction > worst[0]:
                    worst = (fraction, victim, aggressor)
    return worst


def subckt_text(text, name):
    """The text of one subcircuit, from its .subckt line to its .ends, out of a netlist of several."""
    found, inside = [], False
    for line in joined_lines(text):
        head = line.split()
        if head[0].lower() == ".subckt":
            inside = head[1].lower() == name.lower()
            if inside and found:
                raise NetlistError(f"subcircuit {name} is defined twice")
        if inside:
            found.append(line)
            if head[0].lower() == ".ends":
                inside = False
    if not found:
        raise NetlistError(f"no subcircuit {name}")
    if found[-1].split()[0].lower() != ".ends":
        raise NetlistError(f"subcircuit {name} has no .ends")
    return "\n".join(found) + "\n"


def mim_capacitance(width, length, ca=MIM_CA, dw=MIM_DW):
    """Capacitance of one cap_mim_m3_1 as the kit's model gives it (w and l in um)."""
    return ca * (width + dw) * (length + dw)


def node_totals(text, ca=MIM_CA, dw=MIM_DW):
    """Total capacitance on each node of each chain (F): the MIM units on its top plate and every
    extracted or estimated capacitor on the net. Device junctions are left out, since every node
    carries the same switches."""
    totals, terminals, _ = parse(text)
    chains = {}
    for side, nodes in CHAINS.items():
        values = []
        for node in nodes:
            units = [size for model, role, size in terminals.get(node, []) if model.endswith(MIM) and role == "top"]
            if not units:
                raise NetlistError(f"no MIM capacitor on {node}")
            if any(len(size) != 2 for size in units):
                raise NetlistError(f"a MIM capacitor on {node} has no w or l")
            values.append(sum(mim_capacitance(w, l, ca, dw) for w, l in units) + totals.get(node, 0.0))
        chains[side] = values
    return chains
