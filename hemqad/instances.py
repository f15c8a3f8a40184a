"""MOSFET instance count of a netlist, per block: python3 -m hemqad.instances DECK [SUBCKT]."""

import re
import sys
from collections import Counter
from pathlib import Path

from .linearity import MeasurementError

# a kit device is a subcircuit of one MOSFET; a kit logic cell holds one of these per finger
DEVICE = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_\w+$", re.IGNORECASE)


def logical_lines(path, seen=None):
    """Lines of a SPICE file with continuations joined and includes read in place."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    current = None
    for raw in path.read_text().splitlines():
        line = raw.split("$ ")[0].rstrip() if not raw.startswith("*") else ""
        if line.startswith("+") and current is not None:
            current += " " + line[1:].strip()
            continue
        if current is not None:
            yield current
        current = line.strip() or None
        if current and current.lower().startswith(".include"):
            name = current.split(None, 1)[1].strip().strip("'\"")
            yield from logical_lines(path.parent / name, seen)
            current = None
    if current is not None:
        yield current


def read_subckts(path):
    """Map of subcircuit name to the list of (instance name, master) inside it, plus the top level."""
    bodies = {"": []}
    stack = [""]
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            stack.append(words[1].lower())
            bodies[stack[-1]] = []
        elif keyword == ".ends":
            if len(stack) == 1:
                raise MeasurementError(f"{path}: .ends without .subckt")
            stack.pop()
        elif keyword.startswith("x"):
            master = next((word for word in reversed(words[1:]) if "=" not in word), None)
            if master is None:
                raise MeasurementError(f"{path}: instance without a master: {line}")
            bodies[stack[-1]].append((words[0].lower(), master.lower()))
    return bodies


def count(bodies, name, memo=None):
    """MOSFET instances below one subcircuit."""
    memo = {} if memo is None else memo
    if name not in memo:
        total = 0
        for _, master in bodies[name]:
            if DEVICE.match(master):
                total += 1
            elif master in bodies:
                total += count(bodies, master, memo)
        memo[name] = total
    return memo[name]


def per_block(bodies, top):
    """Instances under each child of the top subcircuit."""
    if top not in bodies:
        raise MeasurementError(f"no subcircuit {top}")
    blocks = Counter()
    for instance, master in bodies[top]:
        if DEVICE.match(master):
            blocks["(devices)"] += 1
        elif master in bodies:
            blocks[f"{instance} ({master})"] += count(bodies, master)
    return blocks


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: python3 -m hemqad.instances DECK [SUBCKT]")
    bodies = read_subckts(argv[1])
    top = argv[2].lower() if len(argv) == 3 else "hemqad"
    blocks = per_block(bodies, top)
    for block, number in sorted(blocks.items()):
        print(f"{block:28s} {number:5d}")
    print(f"{'total':28s} {sum(blocks.values()):5d}")


if __name__ == "__main__":
    main(sys.argv)
