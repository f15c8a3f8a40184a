"""Command of the network charge benches: each capacitor's charge into its summing node on the
configuration's netlist and on the schematic, and the ratios that set the filter and the hold."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model
from .linearity import MeasurementError
from .networks import CAPACITORS
from .waveform import read_named

ROOT = Path(__file__).resolve().parents[1]

STEP_V = 0.1
PERIOD = 1e-6
CYCLE = 0.5e-6
GAP = 0.5e-9            # a window starts this long before its cycle, ahead of the drive's step


def charge_at(table, column, times):
    """Integrated charge (pF x V) of one column at each time, which must lie inside the run."""
    time = table[:, 0]
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasurementError("a window lies outside the run")
    return np.interp(times, time, table[:, column])


def fit(charge, drives):
    """Capacitances (pF) that move the windows' charge for the given drive steps, beside one offset
    common to every window.

    Every drive must step both ways, or its capacitance is no figure.
    """
    drives = np.atleast_2d(np.asarray(drives, dtype=float))
    for row in drives:
        if row.max() <= 0 or row.min() >= 0:
            raise MeasurementError("a drive steps one way only")
    matrix = np.column_stack([*drives, np.ones(drives.shape[1])])
    solution, _, rank, _ = np.linalg.lstsq(matrix, np.asarray(charge, dtype=float), rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("the windows do not tell the capacitors apart")
    return solution[:-1]


# benches

def word_capacitors(table, windows):
    """Capacitors on each side (pF) that move charge once a word, words 2 to 9, the level of word k
    alternating about vcm; windows gives each capacitor's (start, stop) in words after k."""
    words = np.arange(2, 10)
    level = STEP_V * np.where(words % 2 == 0, 1.0, -1.0)
    found = {}
    for column, side, sign in ((1, "p", 1.0), (2, "n", -1.0)):
        for name, (start, stop) in windows.items():
            charge = charge_at(table, column, (words + stop) * PERIOD) - charge_at(table, column, (words + start) * PERIOD)
            found[name, side] = fit(charge, -sign * level)[0]
    return found


def input_capacitors(table):
    """Half A and half B. Word k shares in q1; A dumps in q2, B in q0 of word k + 1."""
    return word_capacitors(table, {"input_a": (0.5, 0.75), "input_b": (1.0, 1.25)})


def filter_capacitors(table):
    """Loop, integrators, forward and damping on each side (pF), from cycles 2 to 18 of 500 ns."""
    cycles = np.arange(2, 19)
    v1 = np.where((cycles >= 2) & (cycles <= 9), STEP_V * np.where(cycles % 2 == 0, 1.0, -1.0), 0.0)
    out = np.where((cycles >= 10) & (cycles <= 17), STEP_V * np.where(cycles % 2 == 0, 1.0, -1.0), 0.0)
    start, middle, end = cycles * CYCLE - GAP, cycles * CYCLE + CYCLE / 2, (cycles + 1) * CYCLE - GAP
    found = {}
    for side, sign, sum1, sum2 in (("p", 1.0, 1, 3), ("n", -1.0, 2, 4)):
        v1_side, out_side = sign * v1, sign * out
        previous_v1, previous_out = np.concatenate(([0.0], v1_side[:-1])), np.concatenate(([0.0], out_side[:-1]))

        # fb: the forward capacitor's bottom falls from v1, the damping's rises from the other output
        dumped = charge_at(table, sum2, end) - charge_at(table, sum2, middle)
        forward, damping = fit(dumped, [-v1_side, out_side])
        found["forward", side], found["damping", side] = forward, damping

        # fa: Ci1 follows v1's step, and the loop capacitor brings the other output of the last fb
        first = charge_at(table, sum1, middle) - charge_at(table, sum1, start)
        keep = cycles >= 3
        found["integrator1", side], found["loop", side] = fit(first[keep], [(v1_side - previous_v1)[keep],
                                                                          previous_out[keep]])

        # fa: Ci2 follows the output's step
        second = charge_at(table, sum2, middle) - charge_at(table, sum2, start)
        found["integrator2", side] = fit(second[keep], [(out_side - previous_out)[keep]])[0]
    return found


def hold_capacitors(table):
    """Both hold pairs. Pair 1 samples word k in q0 and holds in q1 and q2, pair 2 samples it in q2."""
    return word_capacitors(table, {"hold1": (0.25, 0.75), "hold2": (0.75, 1.25)})


# each bench: its network, the charge columns of its record, its fit, and the ratios it judges
BENCHES = {
    "input": ("biquad_input", ("qsum1p", "qsum1n"), input_capacitors,
              (("input_a/input_b", "input_a", "input_b"),)),
    "filter": ("biquad_network", ("qsum1p", "qsum1n", "qsum2p", "qsum2n"), filter_capacitors,
               (("damping/forward", "damping", "forward"), ("forward/integrator2", "forward", "integrator2"),
                ("damping/integrator2", "damping", "integrator2"), ("loop/integrator1", "loop", "integrator1"))),
    "hold": ("shbuf_network", ("qsump", "qsumn"), hold_capacitors, (("hold1/hold2", "hold1", "hold2"),)),
}


def ratios(found, pairs):
    """Each ratio on each side, and each P capacitor over its N twin, by label: (measured, value in whole units)."""
    rows = {}
    for label, top, bottom in pairs:
        for side in "pn":
            rows[f"{label} {side.upper()}"] = (found[top, side] / found[bottom, side],
                                                CAPACITORS[top][3] / CAPACITORS[bottom][3])
    for name in sorted({name for name, _ in found}):
        rows[f"{name} P/N"] = (found[name, "p"] / found[name, "n"], 1.0)
    return rows


def measure(folder, name, header, netlist):
    """Capacitances (pF) of the bench's deck on one netlist, run in its own folder."""
    title, *body = (ROOT / "benches" / f"{name}_ratios.sp").read_text().split("\n")
    lines = model.start_deck(folder, name, title, header, netlist) + body
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    record = f"{name}_ratios.dat"
    _, problems, _ = model.simulate(folder, "run.sp", record)
    if problems:
        raise MeasurementError(f"{folder.name}: {problems[0]}; see {folder / 'run.log'}")
    _, columns, fit_record, _ = BENCHES[name]
    found = fit_record(read_named(folder / record, ["time", *(f"v({column})" for column in columns)]))
    if any(not value > 0 for value in found.values()):
        raise MeasurementError(f"{folder.name}: a capacitor moves no charge, or moves it the wrong way")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hemqad.ratios {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    name = argv[0]
    cell, _, _, pairs = BENCHES[name]
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"{name}_ratios: {missing} is not set", file=sys.stderr)
        return 1
    runs = {"netlist": netlist, "schematic": ROOT / "blocks" / f"{cell}.spice"}
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            found = dict(zip(runs, pool.map(lambda run: measure(folder / run, name, header, runs[run]), runs)))
        rows = {run: ratios(values, pairs) for run, values in found.items()}
    except MeasurementError as error:
        print(f"{name}_ratios: {error}", file=sys.stderr)
        return 1

    errors = {label: 100 * (rows["netlist"][label][0] / rows["schematic"][label][0] - 1) for label in rows["netlist"]}
    print(f"ratio_error_pct = {max(abs(value) for value in errors.values()):.4f}")
    for (capacitor, side), value in sorted(found["netlist"].items()):
        print(f"* {capacitor} {side.upper()}: {value * 1e3:.2f} fF moved per volt, "
              f"{found['schematic'][capacitor, side] * 1e3:.2f} on the schematic")
    for label, (measured, units) in rows["netlist"].items():
        print(f"* {label}: {measured:.5f}, schematic {rows['schematic'][label][0]:.5f} ({errors[label]:+.4f} %), "
              f"whole units {units:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
