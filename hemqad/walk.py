"""Post-script of the seq_walk bench: the quarter in which each skewed bit moves."""

import sys

import numpy as np

from .chain import run_folder
from .linearity import MeasurementError
from .waveform import read_wrdata

BITS = 10
SIGNALS = (("vdd", "clk1", "clk2", "rst_n")
           + tuple(f"d{bit}" for bit in range(BITS))
           + tuple(f"s{bit}" for bit in range(BITS)))

# A bridged line crosses between 25% and 75% of vdd in about 1 ns, so anything
# that stays there longer is an unknown from the RTL or a broken edge.
EDGE = 5e-9
COINCIDENT = 5e-9      # clk1 and clk2 edges this close are one edge
CLEARANCE = 10e-9      # reset release to the nearest clock edge


def transitions(time, signal, vdd, start=None):
    """Level at start and the (time, new level) of each change after it.

    A change is timed where the signal crosses vdd / 2. A level that sits between
    25% and 75% of vdd for longer than EDGE, or a pulse that never reaches the
    other level, is refused.
    """
    if start is not None:
        keep = time >= start
        time, signal = time[keep], signal[keep]
    if time.size < 2:
        raise MeasurementError("too few samples after the start of the walk")
    state = np.full(time.size, -1)
    state[signal < 0.25 * vdd] = 0
    state[signal > 0.75 * vdd] = 1
    valid = np.flatnonzero(state >= 0)
    if valid.size == 0 or valid[0] != 0:
        raise MeasurementError(f"between levels at {time[0] * 1e6:.4f} us")
    if valid[-1] != time.size - 1:
        raise MeasurementError(f"between levels at the end of the record ({time[-1] * 1e6:.4f} us)")

    changes = []
    for before, after in zip(valid[:-1], valid[1:]):
        moved = state[before] != state[after]
        if after == before + 1 and not moved:
            continue
        if time[after] - time[before] > EDGE:
            raise MeasurementError(
                f"between levels for {(time[after] - time[before]) * 1e9:.1f} ns from {time[before] * 1e6:.4f} us")
        if not moved:
            raise MeasurementError(f"runt pulse at {time[before] * 1e6:.4f} us")
        segment = slice(before, after + 1)
        rising = state[after] == 1
        values = signal[segment] if rising else -signal[segment]
        level = vdd / 2 if rising else -vdd / 2
        crossed = np.interp(level, np.maximum.accumulate(values), time[segment])
        changes.append((float(crossed), int(state[after])))
    return int(state[0]), changes


def edges(changes, level=None):
    return np.array([when for when, new in changes if level is None or new == level])


def quarter(when, load, clk2_edges):
    """Quarter of an instant counted from a loading clk1 edge, from the clk2 edges that start quarters."""
    nearest = np.flatnonzero(np.abs(clk2_edges - load) < COINCIDENT)
    if nearest.size != 1:
        raise MeasurementError(f"the clk1 edge at {load * 1e6:.4f} us has no clk2 edge with it")
    current = np.searchsorted(clk2_edges, when, side="right") - 1
    return int(current - nearest[0])


def measure(data):
    """{bit: (quarter of the rise, quarter of the fall)}, each counted from the clk1 edge that loaded its word."""
    time = data["time"]
    vdd = float(np.median(data["vdd"]))
    if not vdd > 0:
        raise MeasurementError(f"vdd is {vdd} V")

    # reset and clocks
    _, reset = transitions(time, data["rst_n"], vdd)
    if [new for _, new in reset] != [1]:
        raise MeasurementError(f"rst_n must rise once and stay high, it changes {len(reset)} times")
    release = reset[0][0]
    clk1 = transitions(time, data["clk1"], vdd)[1]
    clk2 = transitions(time, data["clk2"], vdd)[1]
    clock_edges = np.concatenate([edges(clk1), edges(clk2)])
    if clock_edges.size and np.min(np.abs(clock_edges - release)) < CLEARANCE:
        raise MeasurementError(f"rst_n is released on a clock edge at {release * 1e6:.4f} us")
    loads = edges(clk1, 1)
    loads = loads[loads > release]
    clk2_edges = edges(clk2)
    for first, second in zip(loads[:-1], loads[1:]):
        between = np.count_nonzero((clk2_edges > first + COINCIDENT) & (clk2_edges < second - COINCIDENT))
        if between != 3:
            raise MeasurementError(f"{between} clk2 edges in the period from {first * 1e6:.4f} us, expected 3")

    # words as loaded
    words = np.zeros(loads.size, dtype=int)
    for bit in range(BITS):
        levels = np.interp(loads, time, data[f"d{bit}"])
        if np.any((levels > 0.25 * vdd) & (levels < 0.75 * vdd)):
            raise MeasurementError(f"d{bit} is between levels at a clk1 edge")
        words |= (levels > vdd / 2).astype(int) << bit

    quarters = {}
    problems = []
    for bit in range(BITS):
        holding = np.flatnonzero(words & (1 << bit))
        if holding.size != 1:
            problems.append(f"bit {bit} is set in {holding.size} loaded words, expected one")
            continue
        index = holding[0]
        if words[index] != 1 << bit:
            problems.append(f"the word with bit {bit} is {words[index]:#05x}, not bit {bit} alone")
            continue
        if index + 1 >= loads.size or words[index + 1] != 0:
            problems.append(f"no zero word follows the word with bit {bit}")
            continue
        try:
            initial, changes = transitions(time, data[f"s{bit}"], vdd, start=release)
        except MeasurementError as error:
            problems.append(f"s{bit}: {error}")
            continue
        moves = [new for _, new in changes]
        if initial != 0:
            problems.append(f"s{bit} is high when reset is released")
        elif not moves:
            problems.append(f"s{bit} never moves")
        elif moves != [1, 0]:
            problems.append(f"s{bit} changes {len(moves)} times, expected a rise and a fall")
        else:
            up = quarter(changes[0][0], loads[index], clk2_edges)
            down = quarter(changes[1][0], loads[index + 1], clk2_edges)
            quarters[bit] = (up, down)
    if problems:
        raise MeasurementError("; ".join(problems))
    return quarters


def wrong_quarters(quarters):
    return sum((up != bit) + (down != bit) for bit, (up, down) in quarters.items())


def read(path):
    return read_wrdata(path, SIGNALS)


def main():
    try:
        quarters = measure(read(run_folder() / "seq_walk.dat"))
    except MeasurementError as error:
        sys.exit(f"seq_walk: {error}")
    for bit, (up, down) in sorted(quarters.items()):
        print(f"* s{bit} rises in q{up} and falls in q{down}, expected q{bit}")
    wrong = wrong_quarters(quarters)
    print(f"wrong_quarters = {wrong}")
    if wrong:
        sys.exit(f"seq_walk: {wrong} changes of s outside their quarter")


if __name__ == "__main__":
    main()
