"""Command of the model bench: block runs at the corner, then the real-number model in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import networks, schedule
from .core_nodes import CHAINS, MIM_CA, MIM_DW, NetlistError, mim_capacitance, node_totals, subckt_text
from .linearity import MeasurementError, transfer_lsb, worst
from .spectrum import bessel_db, coherent_cycles, sfdr, tone_amplitude
from .waveform import read_named, read_wrdata, sample

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "hemqad_model.sv", ROOT / "model" / "hemqad_model_tb.sv")
CORE_BODY = ROOT / "benches" / "core_codes_body.inc"
CORE_TITLE = "HEMQAD model: the core with clkgen and qdac_drv, a few words of each code shared onto the filter's input"
OPTIONS = ROOT / "benches" / "chain_options.inc"
OTA_DC = ROOT / "benches" / "model_ota_dc.sp"
OTA_SETTLE = ROOT / "benches" / "ota_settle.sp"
LEAVES = ("ota", "bias", "clkgen", "qdac_drv", "qdac_core", "biquad_input", "biquad_network", "shbuf_network")
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix")
MOSFET = re.compile(r"(?i)sky130_fd_pr__[np]fet_\w+$")
INCLUDE = re.compile(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""")

# references and common mode of every bench
REFP, REFN, VCM = 1.2, 0.6, 0.9

# core run: five words of each code, the last four averaged
CORE_CODES = schedule.CODES
CORE_WORDS = 5

# OTA sweep of the target output, differential (V)
SWEEP = (-0.9, 0.9, 0.005)
GAIN_AT = (-0.6, 0.0, 0.6)
GAIN_WINDOW = 0.05
TABLE_POINTS = 181              # the model's table is evenly spaced in output, so it can index it

# Every phase is high for at least 230 ns, and the OTA settles over that time.
PHASE_NS = 230.0
# The settling run's steps fall in a phase of 246 ns.
SETTLE_WINDOW_NS = 246.0
# A settling run whose outputs' common mode lies this far from vcm has no working loop, and the
# sweep is not taken there.
CM_LIMIT_MV = 200.0

# capacitor mismatch: the kit's coefficient, the drawn unit and the fixed seeds of the draws
MISMATCH = 4.7e-3
UNIT_UM = 22.0
DRAWS = 20
SEEDS = tuple(7100 + draw for draw in range(1, DRAWS + 1))

# measurements
RATE = 1e6
FULL_SCALE = 511.5              # codes of a 0 dBFS amplitude around mid-scale
# the specification's 10.254 kHz is bin 21 of 2048 at 1 MHz, rounded
SFDR_TONE = 21 * 1e6 / 2048
SFDR_SAMPLES = 2048
SFDR_DBFS = -1.0
LEAD = 64                       # words before a record, for the start from a zero filter state
HOLD_WORDS = 16                 # words of each code in the transfer run
RESPONSE_TONES = (1e3, 20e3)
RESPONSE_SAMPLES = 2000
RESPONSE_DBFS = -6.0
STEP_WORDS = 400
JOBS = 3
HOLD_PAIRS = 0.01               # the hold's two pairs, as a fraction


class BenchError(MeasurementError):
    pass


# corner

def corner_mim(header):
    """Capacitance per area (F/um2) and edge (um) of the MIM model at the header's corner."""
    text = Path(header).read_text()
    factor = re.search(r"(?im)^\s*\.param\s+corner_factor\s*=\s*([-+0-9.eE]+)", text)
    included = re.search(r"(?im)^\s*\.include\s+(\S*parameters_cap_\w+\.spice)", text)
    if not factor or not included:
        raise BenchError(f"{header}: no corner_factor or no capacitor parameter file")
    values = {}
    cap_text = Path(included[1].strip("'\"")).read_text()
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"(?im)^\s*\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", cap_text)
        if not match:
            raise BenchError(f"{included[1]}: no {name} of the expected form")
        values[name] = float(match[1]) + float(factor[1]) * float(match[2])
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def filter_capacitors(found):
    """Capacitance that c9 meets in the core's bench, and the filter's capacitors on the P side at the
    corner (F), from the networks as networks.read finds them in a netlist (extracted or schematic)
    and the level above's wire loads. Switch junctions are left out."""
    try:
        wires = networks.wire_loads(networks.ABOVE["biquad"])
        value = {name: networks.capacitor(found, name)[0] for name in networks.CAPACITORS}
        # the input halves' input plates and the input line share with c9 and never dump
        plates = sum(networks.net_load(found, "biquad_input", net) for net in ("a_in_p", "b_in_p"))
        line = networks.net_load(found, "biquad_input", "inp")
        summing1 = sum(networks.net_load(found, cell, "sum1p") for cell in ("biquad_input", "biquad_network"))
        capacitors = {
            "input_a": value["input_a"], "input_b": value["input_b"], "input_extra": plates + line + wires["inp"],
            "integrator1": value["integrator1"], "summing1": summing1 + wires["sum1p"], "loop": value["loop"],
            "forward": value["forward"], "damping": value["damping"], "integrator2": value["integrator2"],
            "summing2": networks.net_load(found, "biquad_network", "sum2p") + wires["sum2p"],
        }
    except (NetlistError, KeyError) as error:
        raise BenchError(f"filter capacitors: {error}") from None
    # The core's own bench loads c9 with the input network alone, without the line to the filter.
    return value["input_a"] + value["input_b"] + plates + line, capacitors


def hold_capacitors(found):
    """Hold capacitor, the load on its summing-side plate and on the summing node, P side at the
    corner (F), from the networks as networks.read finds them. Both pairs must agree within
    HOLD_PAIRS, since the model has one."""
    try:
        wires = networks.wire_loads(networks.ABOVE["shbuf"])
        pairs = [(networks.capacitor(found, f"hold{pair}")[0],
                  networks.net_load(found, "shbuf_network", f"h{pair}_sum_p")) for pair in (1, 2)]
        summing = networks.net_load(found, "shbuf_network", "sump") + wires["sump"]
    except (NetlistError, KeyError) as error:
        raise BenchError(f"hold capacitors: {error}") from None
    if abs(pairs[0][0] / pairs[1][0] - 1) > HOLD_PAIRS:
        raise BenchError(f"hold capacitors: the two pairs differ ({pairs[0][0]:.4g} and {pairs[1][0]:.4g} F)")
    return {"hold_cap": (pairs[0][0] + pairs[1][0]) / 2, "hold_plate": (pairs[0][1] + pairs[1][1]) / 2,
            "hold_node": summing}


def input_devices(netlist_text):
    """(instance, model) of each MOSFET of the OTA whose gate is inp or inn, by input."""
    try:
        body = subckt_text(netlist_text, "ota")
    except NetlistError as error:
        raise BenchError(f"OTA netlist: {error}") from None
    devices = {"inp": [], "inn": []}
    for line in body.split("\n")[1:]:
        words = line.split()
        if len(words) >= 6 and words[0].lower().startswith("x") and MOSFET.search(words[5]):
            gate = words[2].lower()
            if gate in devices:
                devices[gate].append((words[0].lower(), words[5].lower()))
    if not devices["inp"] or not devices["inn"]:
        raise BenchError("the OTA netlist has no MOSFET on inp or on inn")
    return devices


def input_capacitance(text, devices):
    """The OTA's gate capacitance on each input (F), from the lines that the sweep deck echoes."""
    found = {}
    for side, name, value in re.findall(r"(?m)^ota_input (inp|inn) (\S+) ([-+0-9.eE]+)\s*$", text):
        if (side, name) in found:
            raise BenchError(f"the OTA sweep printed the capacitance of {name} twice")
        found[side, name] = float(value)
    totals = {}
    for side, listed in devices.items():
        missing = [name for name, _ in listed if (side, name) not in found]
        if missing:
            raise BenchError(f"the OTA sweep printed no capacitance for {' '.join(missing)}")
        totals[side] = sum(found[side, name] for name, _ in listed)
        if not 1e-15 < totals[side] < 10e-12:
            raise BenchError(f"an input capacitance of {totals[side]:.3g} F on {side} is no figure")
    return totals


# decks

def project_lines(path, skip=()):
    """Lines of a project file with $ROOT filled in and its project includes read in, except the
    files named in skip (the leaf cells, which come from the netlist, and data that is replaced)."""
    lines = []
    for line in re.sub(r"\$\{ROOT\}|\$ROOT\b", str(ROOT), path.read_text()).split("\n"):
        match = INCLUDE.match(line)
        if match and Path(match[1]).resolve().is_relative_to(ROOT):
            included = Path(match[1]).resolve()
            if included.stem in skip:
                continue
            lines += project_lines(included, skip)
        else:
            lines.append(line)
    return lines


def start_deck(folder, name, title, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return [title, f'.include "{header}"', f'.include "{netlist}"']


def core_deck(folder, header, netlist):
    lines = start_deck(folder, "core", CORE_TITLE, header, netlist)
    lines += project_lines(OPTIONS)
    stop = schedule.core_stop_time(CORE_CODES, CORE_WORDS)
    for line in project_lines(CORE_BODY, (*LEAVES, "core_data")):
        if re.match(r"(?i)^\s*\.tran\b", line):
            line = f".tran 2n {stop:.9g} 0 {{tran_step}}"
        lines.append(line)
    lines += schedule.skewed_stimulus(CORE_CODES, CORE_WORDS) + [".end"]
    (folder / "core.sp").write_text("\n".join(lines) + "\n")
    return "core.sp", "core_codes.dat"


def ota_dc_deck(folder, header, netlist, common_mode):
    """The OTA sweep, its outputs' common mode held common_mode (V) above vcm, where the settling
    run's switched-capacitor loop holds it."""
    title, *body = OTA_DC.read_text().split("\n")
    lines = start_deck(folder, "ota_dc", title, header, netlist) + [f".param cm_offset = {common_mode:.6g}"] + body
    start, stop, step = SWEEP
    lines += [".control", f"dc vtarget {start} {stop} {step}", "set wr_singlescale", "set wr_vecnames",
              "wrdata ota_dc.dat v(outp) v(outn) v(inp) v(inn)", "op"]

    # gate capacitance of the input devices at zero output
    for side, listed in input_devices(Path(netlist).read_text()).items():
        for index, (name, device) in enumerate(listed):
            vector = f"cin_{side}_{index}"
            lines += [f"let {vector} = @m.xamp.{name}.m{device}[cgg]", f'echo "ota_input {side} {name} $&{vector}"']
    lines += [".endc", ".end"]
    (folder / "ota_dc.sp").write_text("\n".join(lines) + "\n")
    return "ota_dc.sp", "ota_dc.dat"


def settle_deck(folder, header, netlist):
    title, *body = OTA_SETTLE.read_text().split("\n")
    lines = start_deck(folder, "settle", title, header, netlist) + body
    (folder / "settle.sp").write_text("\n".join(lines) + "\n")
    return "settle.sp", None


def simulate(folder, deck, record):
    """Run one deck in its folder; the log, or a list of what went wrong."""
    start = time.monotonic()
    log = folder / (Path(deck).stem + ".log")
    if record:
        (folder / record).unlink(missing_ok=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problems = [] if done.returncode == 0 else [f"ngspice exited with {done.returncode}"]
    problems += [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if record and not (folder / record).is_file():
        problems.append(f"no {record}")
    return text, problems, time.monotonic() - start


# block figures

def bisect(capacitors, bits, low, high):
    """Level of c9 on one side after the bisection of a word, before the output share."""
    level = low
    for k in range(10):
        node = high if bits >> k & 1 else low
        level = (capacitors[k] * level + capacitors[k + 1] * node) / (capacitors[k] + capacitors[k + 1])
    return level


def c9_levels(totals, code):
    """(P, N) levels of c9 of a word: the P chain precharges refp for a one, the N chain the complement."""
    return (bisect(totals["p"], code, REFN, REFP),
            bisect(totals["n"], code ^ 0x3FF, REFN, REFP))


def share_charge(totals, shared, c_input):
    """Charge added at the output share of each side, fitted as q0 + q1 (v9 - vcm) over the codes.

    shared holds the measured share levels (P and N rows, one column per code); c_input is the
    capacitance that c9 meets in the core's bench.
    """
    fits = {}
    for row, side in enumerate("pn"):
        c9 = totals[side][10]
        before = np.array([c9_levels(totals, code)[row] for code in CORE_CODES])
        charge = shared[row] * (c9 + c_input) - c9 * before - c_input * VCM
        basis = np.column_stack((np.ones(len(before)), before - VCM))
        (q0, q1), *_ = np.linalg.lstsq(basis, charge, rcond=None)
        fits[side] = (float(q0), float(q1))
    return fits


def core_shares(path):
    data = read_wrdata(path, ("sharep", "sharen"))
    shared = np.empty((2, len(CORE_CODES)))
    for index, (_, first, words) in enumerate(schedule.blocks(CORE_CODES, CORE_WORDS)):
        instants = schedule.core_read_instants(first, words)
        for row, name in enumerate(("sharep", "sharen")):
            shared[row, index] = sample(data["time"], data[name], instants).mean()
    return shared


def ota_table(path):
    """Differential output and input of the OTA sweep, the input taken from its value at zero output."""
    table = read_named(path, ("v-sweep", "v(outp)", "v(outn)", "v(inp)", "v(inn)"))
    output = table[:, 1] - table[:, 2]
    error = table[:, 3] - table[:, 4]
    if np.any(np.diff(output) <= 0):
        raise BenchError(f"{path}: the OTA's output does not rise with the target")
    if not output[0] < 0 < output[-1]:
        raise BenchError(f"{path}: the sweep does not cross zero output")
    return output, error - np.interp(0.0, output, error)


def local_slopes(output, error, points):
    """Slope of the input error at each of points, from a straight line through the sweep within
    GAIN_WINDOW of it."""
    slopes = []
    for at in points:
        near = np.abs(output - at) <= GAIN_WINDOW
        if np.count_nonzero(near) < 5:
            raise BenchError(f"the OTA sweep has too few points near {at:+.3f} V")
        slopes.append(np.polyfit(output[near], error[near], 1)[0])
    return np.array(slopes)


def gains(output, error):
    """Incremental gain of the OTA at each output of GAIN_AT.

    A point-to-point slope of the sweep is noise where the gain is high, and a faulty OTA can
    step by tens of microvolts between two points, so each slope is a line through the points
    within GAIN_WINDOW.
    """
    inside = output[(output >= output[0] + GAIN_WINDOW) & (output <= output[-1] - GAIN_WINDOW)]
    if np.any(local_slopes(output, error, inside) <= 0):
        raise BenchError("the OTA's input error does not rise with its output")
    return {at: float(1 / slope) for at, slope in zip(GAIN_AT, local_slopes(output, error, GAIN_AT))}


def settle_figures(text):
    """settle_ns, leftover_ppm and cm_mv (the outputs' common mode against vcm) of the settling run,
    each printed once."""
    values = []
    for name in ("settle_ns", "leftover_ppm", "cm_mv"):
        found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", text)
        if len(found) != 1:
            raise BenchError(f"the settling run printed {len(found)} values of {name}")
        values.append(float(found[0]))
    settle_ns, leftover_ppm, cm_mv = values
    if not 0 < settle_ns <= SETTLE_WINDOW_NS:
        raise BenchError(f"settling of {settle_ns} ns is no figure within a phase")
    if not 0 <= leftover_ppm < 1e6:
        raise BenchError(f"a leftover of {leftover_ppm} ppm of the step is no figure")
    if not abs(cm_mv) < CM_LIMIT_MV:
        raise BenchError(f"an output common mode {cm_mv} mV from vcm is beyond the sweep's servo")
    return settle_ns, leftover_ppm, cm_mv


def mismatch_draws(ca, dw):
    """Change of each node total (F) in each draw, from the kit's sigma at the drawn unit."""
    width = UNIT_UM + dw
    unit = mim_capacitance(UNIT_UM, UNIT_UM, ca, dw)
    sigma = MISMATCH / math.sqrt(width * width)
    draws = []
    for seed in SEEDS:
        generator = np.random.default_rng(seed)
        draws.append({side: unit * sigma * generator.standard_normal(11) for side in "pn"})
    return draws, sigma


def write_parameters(path, values):
    lines = [f"# {path.stem}: name index value, in SI units"]
    for name, value in values.items():
        for index, item in enumerate(np.atleast_1d(value)):
            lines.append(f"{name} {index} {float(item):.12g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def ideal_parameters():
    """The model's ideal values as a full parameter set: equal nodes, no share charge, infinite gain
    (an OTA table of zero input error) and full settling, with no mismatch draws."""
    unit = 0.245e-12              # four units make c9, for a DC gain of one
    return {"refp": REFP, "refn": REFN, "vcm": VCM, "node_p": np.full(11, 0.98e-12), "node_n": np.full(11, 0.98e-12),
            "input_a": 2 * unit, "input_b": 2 * unit, "input_extra": 0.0,
            "charge_p0": 0.0, "charge_p1": 0.0, "charge_n0": 0.0, "charge_n1": 0.0,
            "integrator1": 11 * unit, "summing1": 0.0, "loop": unit,
            "forward": 2 * unit, "damping": 2 * unit, "integrator2": 8 * unit, "summing2": 0.0,
            "hold_cap": 0.98e-12, "hold_plate": 0.0, "hold_node": 0.0, "hold_ota": 1,
            "residual": 0.0, "ota_points": 2, "ota_out": np.array([-1.0, 1.0]), "ota_in": np.zeros(2),
            "draws": 0, "mismatch_p": np.zeros(0), "mismatch_n": np.zeros(0)}


def collect(folder, header, netlist, jobs=JOBS):
    """Block runs at the corner of header; the path of the model's parameter file.

    Writes block.txt beside it, the "* " lines that name each parameter taken.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ca, dw = corner_mim(header)
    netlist_text = Path(netlist).read_text()
    try:
        totals = node_totals(subckt_text(netlist_text, "qdac_core"), ca, dw)
        found = networks.read(netlist_text, ca, dw)
    except NetlistError as error:
        raise BenchError(f"{netlist}: {error}") from None
    bench_input, capacitors = filter_capacitors(found)
    hold = hold_capacitors(found)
    drawn = {cell: networks.is_extracted(netlist_text, cell) for cell in networks.CELLS}
    try:
        c9 = {"netlist": totals["p"][10],
              "schematic": node_totals(subckt_text((ROOT / "blocks" / "qdac_core.spice").read_text(), "qdac_core"),
                                       ca, dw)["p"][10]}
        ratio = {"netlist": networks.ratios(found, c9["netlist"]),
                 "schematic": networks.ratios(networks.read(networks.schematic_text(), ca, dw), c9["schematic"])}
    except NetlistError as error:
        raise BenchError(f"ratios: {error}") from None
    devices = input_devices(netlist_text)

    # simulations: the core beside the settling run, then the sweep at the common mode that the
    # settling run's switched-capacitor loop sets, which is where the chain's OTAs sit
    decks = {"core": core_deck, "settle": settle_deck}
    runs = {name: (folder / name, *write(folder / name, header, netlist)) for name, write in decks.items()}
    with ThreadPoolExecutor(max_workers=1 if jobs < 2 else 2) as pool:
        waiting = {name: pool.submit(simulate, *run) for name, run in runs.items()}
        outcomes = {"settle": waiting["settle"].result()}
        if not outcomes["settle"][1]:
            settle_ns, leftover_ppm, cm_mv = settle_figures(outcomes["settle"][0])
            runs["ota_dc"] = (folder / "ota_dc", *ota_dc_deck(folder / "ota_dc", header, netlist, cm_mv * 1e-3))
            outcomes["ota_dc"] = simulate(*runs["ota_dc"])
        outcomes["core"] = waiting["core"].result()
    problems = [f"{name}: {problem}; see {runs[name][0]}" for name, (_, found, _) in outcomes.items() for problem in found]
    if problems:
        raise BenchError("; ".join(problems[:4]))

    # figures
    shared = core_shares(folder / "core" / "core_codes.dat")
    charges = share_charge(totals, shared, bench_input)
    output, error = ota_table(folder / "ota_dc" / "ota_dc.dat")
    gain = gains(output, error)
    grid = np.linspace(output[0], output[-1], TABLE_POINTS)
    output, error = grid, np.interp(grid, output, error)
    gate = input_capacitance(outcomes["ota_dc"][0], devices)
    ota_input = (gate["inp"] + gate["inn"]) / 2
    wires = {name: capacitors[name] for name in ("summing1", "summing2")}
    capacitors["summing1"] += ota_input
    capacitors["summing2"] += ota_input
    hold_wire = hold["hold_node"]
    hold["hold_node"] += ota_input
    residual = leftover_ppm * 1e-6
    draws, sigma = mismatch_draws(ca, dw)

    values = {"refp": REFP, "refn": REFN, "vcm": VCM, "node_p": totals["p"], "node_n": totals["n"]}
    values.update(capacitors)
    values.update(hold)
    values["hold_ota"] = 1
    values.update({"charge_p0": charges["p"][0], "charge_p1": charges["p"][1],
                   "charge_n0": charges["n"][0], "charge_n1": charges["n"][1],
                   "residual": residual, "ota_points": len(output), "ota_out": output, "ota_in": error,
                   "draws": len(draws),
                   "mismatch_p": np.concatenate([draw["p"] for draw in draws]),
                   "mismatch_n": np.concatenate([draw["n"] for draw in draws])})
    path = write_parameters(folder / "parameters.txt", values)

    notes = [
        f"MIM at the corner: {ca * 1e15:.4g} fF/um2, edge {dw:.4g} um added to w and l",
        *(f"node totals {side.upper()} (fF, {' '.join(CHAINS[side])}): "
          + " ".join(f"{value * 1e15:.2f}" for value in totals[side]) for side in "pn"),
        "filter (fF): " + " ".join(f"{name} {value * 1e15:.2f}" for name, value in capacitors.items()),
        "networks: " + ", ".join(f"{cell} {'extracted' if extracted else 'schematic'}" for cell, extracted in drawn.items()),
        "ratios, netlist against schematic, P side: " + ", ".join(
            f"{label} {value:.5f} ({ratio['schematic'][label]:.5f})" for label, value in ratio["netlist"].items()),
        f"OTA gate capacitance at zero output (fF): inp {gate['inp'] * 1e15:.1f}, inn {gate['inn'] * 1e15:.1f}, "
        f"added to the summing wires ({' '.join(f'{name} {value * 1e15:.1f}' for name, value in wires.items())}, "
        f"hold {hold_wire * 1e15:.1f})",
        f"hold (fF): capacitor {hold['hold_cap'] * 1e15:.2f}, summing-side plate {hold['hold_plate'] * 1e15:.2f}, "
        f"summing node {hold['hold_node'] * 1e15:.2f}, feedback factor "
        f"{hold['hold_cap'] / (hold['hold_cap'] + hold['hold_plate'] + hold['hold_node']):.4f}",
        "core run, share levels (mV from vcm), codes " + " ".join(map(str, CORE_CODES)) + ": "
        + " / ".join(" ".join(f"{1e3 * (value - VCM):+.3f}" for value in row) for row in shared),
        *(f"share charge {side.upper()}: {charges[side][0] * 1e15:+.4f} fC at vcm, "
          f"{charges[side][1] * 1e15:+.4f} fC/V of c9's level" for side in "pn"),
        f"OTA outputs' common mode in the settling run: {cm_mv:+.2f} mV from vcm, where the sweep holds it",
        "OTA gain (V/V, incremental) at " + ", ".join(f"{at:+.1f} V: {value:.0f} ({20 * math.log10(value):.1f} dB)"
                                                      for at, value in gain.items()),
        f"OTA settling {settle_ns:.2f} ns to 0.1 %, leftover {leftover_ppm:.1f} ppm of the step "
        f"after {PHASE_NS:.0f} ns, taken as each integrator's settling error",
        f"mismatch: sigma(C)/C {100 * sigma:.4f} %, {len(draws)} draws, seeds {SEEDS[0]} to {SEEDS[-1]}",
        "block run times (s): " + " ".join(f"{name} {seconds:.0f}" for name, (_, _, seconds) in outcomes.items()),
    ]
    (folder / "block.txt").write_text("".join(f"* {note}\n" for note in notes))
    return path


# model runs

def compile_model(folder):
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "hemqad_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()[:400]}")
    return target


def run_records(parameter_file, words, folder, draw=None):
    """The model's records of a word sequence: (reads of shape (periods, 2), shared codes, valid flags)."""
    folder = Path(folder)
    words = np.asarray(words, dtype=int)
    if words.ndim != 1 or words.size == 0 or np.any((words < 0) | (words > 1023)):
        raise BenchError("words must be a non-empty list of codes 0 to 1023")
    program = compile_model(folder)
    (folder / "words.txt").write_text("".join(f"{word:03x}\n" for word in words))
    reads = folder / "reads.txt"
    reads.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+words={folder / 'words.txt'}", f"+reads={reads}"]
    if parameter_file is not None:
        command.append(f"+params={parameter_file}")
    if draw is not None:
        command.append(f"+draw={int(draw)}")
    done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise BenchError(f"vvp failed in {folder}: {(done.stdout + done.stderr).strip()[-400:]}")
    try:
        table = np.loadtxt(reads, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{reads}: unreadable ({error})") from None
    if table.shape != (words.size, 5):
        raise BenchError(f"{reads}: shape {table.shape}, expected ({words.size}, 5)")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{reads}: the model's output is not finite")
    if np.any(table[:, 0] != np.arange(words.size)):
        raise BenchError(f"{reads}: periods out of order")
    return table[:, 1:3], table[:, 3].astype(int), table[:, 4].astype(int)


def run(parameter_file, words, folder, draw=None):
    """Held differential output of the model at both read instants of each period: shape (periods, 2).

    Word n of words is loaded at the start of period n, and its output is read in period n + 4. The
    filter starts from zero.
    """
    reads, _, _ = run_records(parameter_file, words, folder, draw)
    return reads


def checked_run(parameter_file, words, folder, draw=None):
    """run, and a check that the array shared every word as given, three periods after its load."""
    reads, shared, valid = run_records(parameter_file, words, folder, draw)
    latency = schedule.CORE_LATENCY
    wrong = np.flatnonzero((shared[latency:] != words[:-latency]) | (valid[latency:] != 1))
    if wrong.size:
        index = wrong[0]
        raise BenchError(f"the model shared code {shared[index + latency]} for word {words[index]} at word {index}")
    return reads


# measurements

def tone_words(frequency, samples, dbfs, lead=LEAD):
    """Codes of a tone, LEAD words ahead of the record and LATENCY words after it."""
    amplitude = FULL_SCALE * 10 ** (dbfs / 20)
    index = np.arange(-lead, samples + schedule.LATENCY + 1)
    codes = np.round(FULL_SCALE + amplitude * np.sin(2 * math.pi * frequency / RATE * index))
    return np.clip(codes, 0, 1023).astype(int)


def record(reads, samples, lead=LEAD):
    """Reads of the first hold of the words of a record."""
    return reads[lead + schedule.LATENCY:lead + schedule.LATENCY + samples, 0]


def transfer_words():
    codes = np.repeat(np.arange(1024), HOLD_WORDS)
    return np.concatenate((np.zeros(LEAD, dtype=int), codes, np.full(schedule.LATENCY + 1, 1023)))


def transfer(reads):
    """Settled output of each code: the mean of both holds of its last word."""
    last = LEAD + HOLD_WORDS * np.arange(1024) + HOLD_WORDS - 1 + schedule.LATENCY
    return reads[last].mean(axis=1)


def sfdr_run(parameters, folder, draw):
    cycles = coherent_cycles(SFDR_TONE, RATE, SFDR_SAMPLES)
    reads = checked_run(parameters, tone_words(SFDR_TONE, SFDR_SAMPLES, SFDR_DBFS), folder, draw)
    samples = record(reads, SFDR_SAMPLES)
    value, fundamental, spur = sfdr(samples)
    if fundamental != cycles:
        raise BenchError(f"the largest bin is {fundamental}, the tone is in bin {cycles}")
    return value, spur, samples


def transfer_run(parameters, folder, draw):
    values = transfer(checked_run(parameters, transfer_words(), folder, draw))
    inl, dnl = transfer_lsb(values)
    return inl, dnl, values


def response_run(parameters, folder):
    """Amplitude of each tone of RESPONSE_TONES at the output."""
    amplitudes = {}
    for frequency in RESPONSE_TONES:
        cycles = frequency * RESPONSE_SAMPLES / RATE
        if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 1:
            raise BenchError(f"{frequency:g} Hz is no whole number of cycles in {RESPONSE_SAMPLES} samples")
        reads = checked_run(parameters, tone_words(frequency, RESPONSE_SAMPLES, RESPONSE_DBFS),
                            folder / f"tone_{frequency / 1e3:g}k", None)
        amplitudes[frequency] = tone_amplitude(record(reads, RESPONSE_SAMPLES), frequency, RATE)
    low, high = RESPONSE_TONES
    measured = 20 * math.log10(amplitudes[high] / amplitudes[low])
    ideal = float(bessel_db(high) - bessel_db(low))
    return abs(measured - ideal), measured, ideal


def step_response(parameters, folder):
    """Frequency response from a mid-scale step: (frequency, dB against DC) at 1 MS/s."""
    low, high = 256, 768
    words = np.concatenate((np.full(LEAD, low), np.full(STEP_WORDS + schedule.LATENCY + 1, high)))
    reads = checked_run(parameters, words, folder, None)[:, 0]
    step = reads[LEAD + schedule.LATENCY - 1:LEAD + schedule.LATENCY + STEP_WORDS]
    impulse = np.diff(step)
    spectrum = np.fft.rfft(impulse, 1 << 16)
    frequency = np.fft.rfftfreq(1 << 16, 1 / RATE)
    magnitude = np.abs(spectrum)
    return frequency[1:], 20 * np.log10(magnitude[1:] / magnitude[0])


def ideal_hold(parameters, folder):
    """A copy of a parameter file whose hold takes no error from the OTA."""
    text = Path(parameters).read_text()
    changed, count = re.subn(r"(?m)^hold_ota 0 1$", "hold_ota 0 0", text)
    if count != 1:
        raise BenchError(f"{parameters}: no hold_ota line to change")
    path = Path(folder) / "parameters_ideal_hold.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(changed)
    return path


def in_parallel(function, items, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items))


def measure(parameters, folder, jobs=JOBS):
    """Every figure of the bench from the model; writes the plot records into folder."""
    folder = Path(folder)
    draws = range(1, DRAWS + 1)

    # SFDR, nominal and over the draws
    nominal_sfdr, nominal_spur, _ = sfdr_run(parameters, folder / "sfdr_nominal", None)
    held_sfdr, held_spur, _ = sfdr_run(ideal_hold(parameters, folder), folder / "sfdr_ideal_hold", None)
    spectra = in_parallel(lambda draw: sfdr_run(parameters, folder / f"sfdr_{draw}", draw), draws, jobs)
    worst_sfdr_draw, worst_sfdr = worst([value for value, _, _ in spectra], lowest=True)

    # INL and DNL over the draws
    transfers = in_parallel(lambda draw: transfer_run(parameters, folder / f"transfer_{draw}", draw), draws, jobs)
    worst_inl_draw, worst_inl = worst([inl for inl, _, _ in transfers])
    _, worst_dnl = worst([dnl for _, dnl, _ in transfers])
    nominal_inl, nominal_dnl, _ = transfer_run(parameters, folder / "transfer_nominal", None)

    # filter
    difference, measured, ideal = response_run(parameters, folder)
    frequency, response = step_response(parameters, folder / "step")

    # plot records
    _, _, values = transfers[worst_inl_draw]
    inl_curve = (values - values[0] - (values[-1] - values[0]) * np.arange(1024) / 1023) / ((values[-1] - values[0]) / 1023)
    dnl_curve = np.concatenate((np.diff(values) / ((values[-1] - values[0]) / 1023) - 1, [np.nan]))
    np.savetxt(folder / "model_transfer.txt", np.column_stack((np.arange(1024), values, inl_curve, dnl_curve)),
               header=f"draw {worst_inl_draw + 1} of {DRAWS}: code, output (V), INL (LSB), DNL (LSB)")
    value, spur, samples = spectra[worst_sfdr_draw]
    np.savetxt(folder / "model_spectrum.txt", samples,
               header=f"draw {worst_sfdr_draw + 1} of {DRAWS}: {SFDR_SAMPLES} reads (V), tone bin "
                      f"{coherent_cycles(SFDR_TONE, RATE, SFDR_SAMPLES)}, sfdr {value:.2f} dB, spur bin {spur}")
    keep = frequency <= 200e3
    np.savetxt(folder / "model_filter.txt", np.column_stack((frequency[keep], response[keep], bessel_db(frequency[keep]))),
               header=f"frequency (Hz), model (dB), ideal Bessel (dB); tones {RESPONSE_TONES[1]:g} Hz "
                      f"against {RESPONSE_TONES[0]:g} Hz: model {measured:.4f} dB, ideal {ideal:.4f} dB")

    return {
        "sfdr": (worst_sfdr, worst_sfdr_draw + 1, nominal_sfdr, nominal_spur, spectra[worst_sfdr_draw][1]),
        "ideal_hold": (held_sfdr, held_spur),
        "inl": (worst_inl, worst_inl_draw + 1, nominal_inl),
        "dnl": (worst_dnl, nominal_dnl),
        "response": (difference, measured, ideal),
    }


def signoff_paths():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=JOBS, help="simulations at once, at most 3")
    jobs = max(1, min(3, parser.parse_args().jobs))
    started = time.monotonic()
    folder, header, netlist = signoff_paths()
    parameters = collect(folder / "blocks", header, netlist, jobs)
    print((folder / "blocks" / "block.txt").read_text(), end="")
    figures = measure(parameters, folder / "runs", jobs)

    worst_sfdr, sfdr_draw, nominal_sfdr, nominal_spur, spur = figures["sfdr"]
    worst_inl, inl_draw, nominal_inl = figures["inl"]
    worst_dnl, nominal_dnl = figures["dnl"]
    difference, measured, ideal = figures["response"]
    held_sfdr, held_spur = figures["ideal_hold"]
    tone_bin = coherent_cycles(SFDR_TONE, RATE, SFDR_SAMPLES)
    print(f"* SFDR: worst of {DRAWS} draws is draw {sfdr_draw} (largest spur in bin {spur}, tone in bin {tone_bin}); "
          f"nominal {nominal_sfdr:.2f} dB (spur in bin {nominal_spur}), "
          f"nominal with the hold free of OTA error {held_sfdr:.2f} dB (spur in bin {held_spur})")
    print(f"* INL: worst of {DRAWS} draws is draw {inl_draw}, untrimmed, endpoint line over 1024 codes; "
          f"nominal {nominal_inl:.4f} LSB, DNL nominal {nominal_dnl:.4f} LSB")
    print(f"* response at {RESPONSE_TONES[1] / 1e3:g} kHz against {RESPONSE_TONES[0] / 1e3:g} kHz, "
          f"{RESPONSE_DBFS:g} dBFS tones, nominal: model {measured:.4f} dB, ideal Bessel {ideal:.4f} dB")
    print(f"* model bench took {(time.monotonic() - started) / 60:.1f} min")
    print(f"sfdr_db = {worst_sfdr:.2f}")
    print(f"inl_lsb = {worst_inl:.4f}")
    print(f"dnl_lsb = {worst_dnl:.4f}")
    print(f"resp_20k_db = {difference:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
