"""Command of the ota_ac bench: gain and loop margins of every OTA of the chain, in each quarter's state."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
DECK = Path("benches/ota_ac.sp")
TOP = Path("blocks/hemqad.spice")
BLOCKS = (Path("blocks/biquad.spice"), Path("blocks/shbuf.spice"))
KEPT = ("biquad", "shbuf", "bias")
CELL, WRAPPER = "ota", "ota_loop"
QUARTERS = (0, 1, 2, 3)
SWEEP = "dec 40 100 10g"
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|singular matrix|simulation\(s\) aborted|no convergence")

# operating-point bounds
OUTPUT_CM_V = 0.05
OUTPUT_DIFF_V = 0.01
INPUT_CM_V = 0.05
SERVO_A = 1e-9
RAIL_V = 0.1


# netlist text

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s\$\s|;", stripped)[0].rstrip()
        if stripped.startswith("+"):
            if not lines:
                raise MeasurementError("continuation line before any line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckts(lines):
    """Each subcircuit's ports and body lines, by lower-case name."""
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            found[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return found


def instance(line):
    """(name, nodes, cell) of a subcircuit instance line, or None for any other element."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MeasurementError(f"instance line without a cell: {line}")
    return words[0].lower(), [word.lower() for word in plain[:-1]], plain[-1].lower()


def swap_cell(text, cell, wrapper):
    """The netlist text with every instance of cell swapped for wrapper, and the count swapped."""
    out, count = [], 0
    for line in logical_lines(text):
        found = instance(line)
        if found and found[2] == cell:
            words = line.split()
            last = max(index for index, word in enumerate(words) if "=" not in word)
            words[last] = wrapper
            line = " ".join(words)
            count += 1
        out.append(line)
    return "\n".join(out) + "\n", count


def ota_paths(cells, top_lines, cell_name=WRAPPER):
    """Hierarchical path and (block, instance) label of every instance of cell_name under the kept top-level lines."""
    paths = []

    def walk(cell, prefix):
        for line in cells[cell][1]:
            found = instance(line)
            if not found:
                continue
            name, _, child = found
            if child == cell_name:
                paths.append((prefix + name, f"{cell} {name}"))
            elif child in cells:
                walk(child, prefix + name + ".")

    for line in top_lines:
        name, _, child = instance(line)
        if child in cells:
            walk(child, name + ".")
    return paths


def top_instances(root):
    """Lines of the top level's instances of the kept cells, and the nets that the other blocks drive."""
    cells = subckts(logical_lines((root / TOP).read_text()))
    tops = [name for name in cells if name not in KEPT]
    if len(tops) != 1:
        raise MeasurementError(f"{TOP}: expected one top-level subcircuit, found {', '.join(tops) or 'none'}")
    _, body = cells[tops[0]]
    kept, kept_nets, other_nets = [], set(), set()
    for line in body:
        found = instance(line)
        if found and found[2] in KEPT:
            kept.append(line)
            kept_nets.update(found[1])
        else:
            # XSPICE lines bracket their node lists
            other_nets.update(word.lower() for word in re.sub(r"[\[\]]", " ", line).split()[1:])
    missing = [cell for cell in KEPT if not any(instance(line)[2] == cell for line in kept)]
    if missing:
        raise MeasurementError(f"{TOP}: no instance of {', '.join(missing)}")
    return kept, sorted(kept_nets & other_nets)


def clock_levels(quarter, vdd):
    """DC level of every clock line in a quarter: q lines one-hot, fa in quarters 0 and 2, fb in 1 and 3."""
    levels = {}
    for index in QUARTERS:
        high = index == quarter
        levels[f"q{index}"] = levels[f"q{index}h"] = vdd if high else 0.0
        levels[f"q{index}b"] = 0.0 if high else vdd
    for name, high in (("fa", quarter % 2 == 0), ("fb", quarter % 2 == 1)):
        levels[name] = levels[name + "h"] = vdd if high else 0.0
        levels[name + "b"] = 0.0 if high else vdd
    return levels


# deck

RUNS = {
    # differential voltage injection
    "dv": ({"vbrkp": (0.5, 0), "vbrkn": (0.5, 180)}, False, ("drvp", "drvn", "loadp", "loadn", "ginp", "ginn"), ()),
    # differential current injection
    "di": ({"iinjp": (0.5, 0), "iinjn": (0.5, 180)}, False, (), ("vbrkp", "vbrkn")),
    # common-mode current, vctrl free and held
    "cf": ({"iinjp": (0.5, 0), "iinjn": (0.5, 0)}, False, ("drvp", "drvn"), ()),
    "ch": ({"iinjp": (0.5, 0), "iinjn": (0.5, 0)}, True, ("drvp", "drvn"), ()),
}


def run_vectors(path, run):
    _, _, nodes, branches = RUNS[run]
    return [f"v({path}.{node})" for node in nodes] + [f"i(v.{path}.{source})" for source in branches]


def control(paths, quarter):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "op", f"wrdata op_q{quarter}.dat all"]
    for index, (path, _) in enumerate(paths):
        for run, (sources, held, _, _) in RUNS.items():
            for source, (magnitude, phase) in sources.items():
                lines.append(f"alter @{source[0]}.{path}.{source}[acmag] = {magnitude}")
                lines.append(f"alter @{source[0]}.{path}.{source}[acphase] = {phase}")
            if held:
                lines.append(f"alter @c.{path}.cheld[capacitance] = 1")
            lines.append(f"ac {SWEEP}")
            lines.append(f"wrdata ac_q{quarter}_{index}_{run}.dat " + " ".join(run_vectors(path, run)))
            for source in sources:
                lines.append(f"alter @{source[0]}.{path}.{source}[acmag] = 0")
            if held:
                lines.append(f"alter @c.{path}.cheld[capacitance] = 1e-18")
    lines += ["quit", ".endc"]
    return lines


def fixture_top_nets(lines):
    """Nets that the fixture's top-level elements touch (the first two nodes of each)."""
    nets, inside = set(), False
    for line in logical_lines("\n".join(lines)):
        keyword = line.split()[0].lower()
        if keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
        elif not inside and not keyword.startswith("."):
            nets.update(word.lower() for word in line.split()[1:3])
    return nets


def write_deck(folder, quarter, header, netlist, vdd, root=ROOT):
    """Deck of one quarter in folder, and the OTA paths it measures."""
    title, *fixture = (root / DECK).read_text().split("\n")
    blocks = []
    for path in BLOCKS:
        text, count = swap_cell((root / path).read_text(), CELL, WRAPPER)
        blocks.append(f"* {path}, every {CELL} swapped for {WRAPPER} ({count})\n{text}")
    block_cells = subckts(logical_lines("\n".join(blocks)))
    kept, boundary = top_instances(root)
    paths = ota_paths(block_cells, kept)
    if not paths:
        raise MeasurementError(f"no {CELL} instance under {', '.join(str(path) for path in BLOCKS)}")

    levels = clock_levels(quarter, vdd)
    fixture_nets = fixture_top_nets(fixture)
    undriven = [net for net in boundary if net not in levels and net not in fixture_nets]
    if undriven:
        raise MeasurementError(f"{TOP}: no bench source for {', '.join(undriven)}, driven in the chain by other blocks")

    lines = [f"{title.strip()} (quarter {quarter})", f'.include "{header}"', f'.include "{netlist}"', *fixture, *blocks,
             "* chain top level, kept blocks", *kept, f"* clock lines, quarter {quarter}"]
    lines += [f"vclk_{name} {name} 0 {level:g}" for name, level in sorted(levels.items())]
    lines += ["* vcmi into each probe's servo"]
    lines += [f"vlink{index} {path}.vcmi vcmi 0" for index, (path, _) in enumerate(paths)]
    lines += control(paths, quarter) + [".end"]
    (folder / f"quarter{quarter}.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return paths


def simulate(folder, quarter):
    log = folder / f"quarter{quarter}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", f"quarter{quarter}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=out, stderr=subprocess.STDOUT)
    problems = [] if done.returncode == 0 else [f"ngspice exited with {done.returncode}"]
    problems += [line.strip() for line in log.read_text(errors="replace").split("\n") if FAILURE.search(line)]
    if problems:
        raise MeasurementError(f"quarter {quarter}: {problems[0]}; see {log}")


# records

def read_columns(path):
    """Header names and rows of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        with open(path) as file:
            header = [word.lower() for word in file.readline().split()]
            table = np.loadtxt(file, ndmin=2)
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from None
    if not header or table.size == 0 or table.shape[1] != len(header):
        raise MeasurementError(f"{path}: {len(header)} names over {table.shape[1] if table.size else 0} columns")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds NaN or infinity")
    return header, table


def read_operating_point(path):
    """Node voltages and branch currents of an op written as `wrdata FILE all`, by lower-case name.

    ngspice writes the first vector again as a scale column in front.
    """
    header, table = read_columns(path)
    if table.shape[0] != 1:
        raise MeasurementError(f"{path}: {table.shape[0]} rows, an operating point has one")
    return dict(zip(header[1:], table[0, 1:]))


def read_ac(path, vectors):
    """Frequency and the named complex vectors of an ac wrdata file, each written as a real and an imaginary column."""
    header, table = read_columns(path)
    expected = ["frequency"] + [name for vector in vectors for name in (vector, vector)]
    if header != expected:
        raise MeasurementError(f"{path}: header {' '.join(header[:5])} ... does not name {', '.join(vectors)}")
    if table.shape[0] < 3:
        raise MeasurementError(f"{path}: {table.shape[0]} frequencies")
    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not rise")
    return frequency, {vector: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
                       for index, vector in enumerate(vectors)}


# measurements

def middlebrook(voltage_gain, current_gain):
    """Loop gain from the voltage and current loop gains of a double injection."""
    tv, ti = np.asarray(voltage_gain), np.asarray(current_gain)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasurementError("the double injection is degenerate (Tv + Ti = -2)")
    return (tv * ti - 1) / denominator


def blackman(held, free):
    """Loop gain from an impedance with the loop open (controlling node held) and closed."""
    held, free = np.asarray(held), np.asarray(free)
    if np.any(free == 0):
        raise MeasurementError("the closed-loop impedance is zero")
    return held / free - 1


def phase_margin(frequency, loop):
    """(margin in degrees, crossover in Hz) at the unity crossing of a loop gain with the least margin.

    The loop must have gain above one and a phase within 90 degrees of zero at the lowest frequency,
    and fall below one before the highest.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise MeasurementError("frequency and loop gain must be 1-D, equal in length, with three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasurementError("the loop gain holds NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasurementError("the loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz: no crossover from above")
    if magnitude[-1] >= 1:
        raise MeasurementError(f"loop gain {magnitude[-1]:.3g} still at {frequency[-1]:.3g} Hz: no crossover in the sweep")
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) >= math.pi / 2:
        raise MeasurementError(f"loop phase {math.degrees(phase[0]):.1f} deg at {frequency[0]:.3g} Hz: not negative feedback")

    level, logf = np.log(magnitude), np.log(frequency)
    worst = None
    for index in np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:])):
        share = level[index] / (level[index] - level[index + 1])
        crossing = math.exp(logf[index] + share * (logf[index + 1] - logf[index]))
        margin = 180 + math.degrees(phase[index] + share * (phase[index + 1] - phase[index]))
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    return worst


def loops(folder, quarter, index, path):
    """(gain in dB, differential margin and crossover, common-mode margin and crossover) of one OTA."""
    stem = folder / f"ac_q{quarter}_{index}"
    frequency, dv = read_ac(f"{stem}_dv.dat", run_vectors(path, "dv"))
    node = {name: dv[f"v({path}.{name})"] for name in RUNS["dv"][2]}
    driven = node["drvp"] - node["drvn"]
    loaded = node["loadp"] - node["loadn"]
    gate = node["ginp"] - node["ginn"]
    if np.any(loaded == 0) or gate[0] == 0:
        raise MeasurementError(f"{stem}_dv.dat: no response behind the probe")
    gain_db = 20 * math.log10(abs(driven[0] / gate[0]))

    check, di = read_ac(f"{stem}_di.dat", run_vectors(path, "di"))
    if check.shape != frequency.shape or not np.allclose(check, frequency, rtol=1e-9):
        raise MeasurementError(f"{stem}_di.dat: frequencies differ from the voltage run")
    # the series sources read the current from the network back into the cell
    into_load = -(di[f"i(v.{path}.vbrkp)"] - di[f"i(v.{path}.vbrkn)"])
    if np.any(into_load == 0):
        raise MeasurementError(f"{stem}_di.dat: no current through the probe")
    differential = middlebrook(-driven / loaded, (1 - into_load) / into_load)

    impedance = {}
    for run in ("cf", "ch"):
        check, data = read_ac(f"{stem}_{run}.dat", run_vectors(path, run))
        if check.shape != frequency.shape or not np.allclose(check, frequency, rtol=1e-9):
            raise MeasurementError(f"{stem}_{run}.dat: frequencies differ from the voltage run")
        impedance[run] = data[f"v({path}.drvp)"] + data[f"v({path}.drvn)"]
    common = blackman(impedance["ch"], impedance["cf"])

    try:
        margin = phase_margin(frequency, differential)
    except MeasurementError as error:
        raise MeasurementError(f"{path}, quarter {quarter}, differential loop: {error}") from None
    try:
        cm_margin = phase_margin(frequency, common)
    except MeasurementError as error:
        raise MeasurementError(f"{path}, quarter {quarter}, common-mode loop: {error}") from None
    return gain_db, margin, cm_margin


def check_operating_point(point, paths, quarter, vdd):
    """Problems with the operating point of one quarter: each OTA near its common modes, no servo
    carrying current, and every node within the rails."""
    problems = []

    def get(name):
        if name not in point:
            raise MeasurementError(f"quarter {quarter}: the operating point has no {name}")
        return point[name]

    vcm, vcmi = get("vcm"), get("vcmi")
    for path, label in paths:
        inp, inn = get(f"{path}.ginp"), get(f"{path}.ginn")
        outp, outn = get(f"{path}.drvp"), get(f"{path}.drvn")
        where = f"{label} ({path}), quarter {quarter}"
        if abs((outp + outn) / 2 - vcm) > OUTPUT_CM_V:
            problems.append(f"{where}: output common mode {(outp + outn) / 2:.3f} V against vcm {vcm:.3f} V")
        if abs(outp - outn) > OUTPUT_DIFF_V:
            problems.append(f"{where}: outputs {1e3 * (outp - outn):.1f} mV apart")
        if abs((inp + inn) / 2 - vcmi) > INPUT_CM_V:
            problems.append(f"{where}: input common mode {(inp + inn) / 2:.3f} V against vcmi {vcmi:.3f} V")
        for servo in ("lsrvp", "lsrvn", "lsrvc"):
            current = get(f"l.{path}.{servo}#branch")
            if abs(current) > SERVO_A:
                problems.append(f"{where}: servo {servo} carries {1e9 * current:.2f} nA, so its node has a dc path")
    for name, value in point.items():
        if "#" not in name and not -RAIL_V <= value <= vdd + RAIL_V:
            problems.append(f"quarter {quarter}: node {name} at {value:.3f} V, outside the rails")
    return problems


def worst_cases(results):
    """The results with the lowest gain, the least differential margin and the least common-mode margin.

    Each result is (quarter, label, path, gain_db, (margin, crossover), (cm_margin, crossover)).
    """
    if not results:
        raise MeasurementError("no loop was measured")
    return (min(results, key=lambda result: result[3]), min(results, key=lambda result: result[4][0]),
            min(results, key=lambda result: result[5][0]))


def operating_summary(point, paths):
    """Range of the OTAs' output and input common modes against vcm and vcmi, for the log."""
    outputs = [(point[f"{path}.drvp"] + point[f"{path}.drvn"]) / 2 for path, _ in paths]
    inputs = [(point[f"{path}.ginp"] + point[f"{path}.ginn"]) / 2 for path, _ in paths]
    return (f"output common modes {min(outputs):.4f} to {max(outputs):.4f} V (vcm {point['vcm']:.4f} V), "
            f"inputs {min(inputs):.4f} to {max(inputs):.4f} V (vcmi {point['vcmi']:.4f} V)")


def header_vdd(header):
    match = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise MeasurementError(f"{header}: no .param vdd")
    return float(match[1])


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        sys.exit(f"loops: {error.args[0]} is not set; run this bench through signoff")

    try:
        vdd = header_vdd(header)
        results, problems = [], []
        for quarter in QUARTERS:
            for stale in folder.glob(f"*_q{quarter}*.dat"):
                stale.unlink()
            paths = write_deck(folder, quarter, header, netlist, vdd)
            simulate(folder, quarter)
            point = read_operating_point(folder / f"op_q{quarter}.dat")
            problems += check_operating_point(point, paths, quarter, vdd)
            print(f"* quarter {quarter}: {operating_summary(point, paths)}")
            for index, (path, label) in enumerate(paths):
                gain_db, margin, cm_margin = loops(folder, quarter, index, path)
                results.append((quarter, label, path, gain_db, margin, cm_margin))
                print(f"* quarter {quarter}, {label}: gain {gain_db:.2f} dB, differential {margin[0]:.2f} deg "
                      f"at {margin[1] / 1e6:.1f} MHz, common mode {cm_margin[0]:.2f} deg at {cm_margin[1] / 1e6:.1f} MHz")
        if problems:
            raise MeasurementError("operating point off: " + "; ".join(problems[:6]))
        gain, differential, common = worst_cases(results)
    except MeasurementError as error:
        sys.exit(f"loops: {error}")

    print(f"lowest gain: {gain[1]} in quarter {gain[0]}, {gain[3]:.2f} dB")
    print(f"worst differential loop: {differential[1]} in quarter {differential[0]}, "
          f"{differential[4][0]:.2f} deg at {differential[4][1] / 1e6:.1f} MHz")
    print(f"worst common-mode loop: {common[1]} in quarter {common[0]}, "
          f"{common[5][0]:.2f} deg at {common[5][1] / 1e6:.1f} MHz")
    print(f"gain_db = {gain[3]:.4f}")
    print(f"pm_deg = {differential[4][0]:.4f}")
    print(f"cm_pm_deg = {common[5][0]:.4f}")


if __name__ == "__main__":
    main()
