"""Post-script of the clkgen_gap bench: gap_ns, phase_faults, drv_gap_ns, high_ns, supply_ua."""

import numpy as np

from .chain import run_folder
from .linearity import MeasurementError
from .waveform import read_named

PERIOD = 1e-6
QUARTER = PERIOD / 4
START = 9e-6
STOP = 29e-6

# Quarters in which each line conducts, and whether it is active low.
PHASES = {}
for _quarter in range(4):
    PHASES[f"q{_quarter}"] = ({_quarter}, False)
    PHASES[f"q{_quarter}b"] = ({_quarter}, True)
    PHASES[f"q{_quarter}h"] = ({_quarter}, False)
for _name, _quarters in (("fa", {0, 2}), ("fb", {1, 3})):
    PHASES[_name] = (_quarters, False)
    PHASES[f"{_name}b"] = (_quarters, True)
    PHASES[f"{_name}h"] = (_quarters, False)

# Precharge and reset lines of qdac_drv, and the array's share switches they must clear.
PRECHARGE = {"rst": ({0, 1, 2}, False), "rstb": ({0, 1, 2}, True)}
for _bit in range(10):
    _window = {(_bit + 1) % 4, (_bit + 2) % 4}
    for _name in ("hi", "lo"):
        PRECHARGE[f"{_name}{_bit}"] = (_window, False)
        PRECHARGE[f"{_name}b{_bit}"] = (_window, True)
SHARE = {name: PHASES[name] for quarter in range(4) for name in (f"q{quarter}h", f"q{quarter}b")}

BUS = "q0 q1 q2 q3 q0b q1b q2b q3b fa fb fab fbb q0h q1h q2h q3h fah fbh".split()
SIGNALS = ("vdd", "i(vclk)", *BUS, "rst", "rstb", *(f"{name}{bit}" for name in ("hi", "hib", "lo", "lob") for bit in range(10)))


def read_record(path, names=SIGNALS):
    """Read wrdata output written with wr_singlescale and wr_vecnames; the header must name exactly these vectors."""
    table = read_named(path, ["time", *(name if name.startswith("i(") else f"v({name})" for name in names)])
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, index + 1]
    return data


def supply(data, start=START, stop=STOP):
    """Steady supply voltage over the window; the record must cover it."""
    time = data["time"]
    if time[0] > start or time[-1] < stop + QUARTER / 2:
        raise MeasurementError(f"the record {time[0]:.4g} to {time[-1]:.4g} s does not cover {start:.4g} to {stop:.4g} s")
    window = (time >= start) & (time <= stop)
    vdd = data["vdd"][window]
    if vdd.min() < 1.0 or vdd.max() - vdd.min() > 0.01:
        raise MeasurementError(f"vdd runs from {vdd.min():.3f} to {vdd.max():.3f} V in the window")
    return float(np.median(vdd))


def transitions(time, signal, level, active_low):
    """Interpolated times at which a line starts and stops being past a level: (starts, stops, on at the first sample)."""
    past = signal < level if active_low else signal > level
    change = np.flatnonzero(past[1:] != past[:-1])
    fraction = (level - signal[change]) / (signal[change + 1] - signal[change])
    instants = time[change] + fraction * (time[change + 1] - time[change])
    rising = past[change + 1]
    return instants[rising], instants[~rising], bool(past[0])


def switch_times(time, signal, vdd, active_low, begin, end):
    """Where a line stops and starts conducting within [begin, end], judged at 10% of vdd from its off rail.

    Returns (turn_off, turn_on). turn_off is the last instant it stops conducting, or end if it still conducts there;
    turn_on is the first instant it starts, or begin if it already conducts there. None where it does neither.
    """
    level = 0.9 * vdd if active_low else 0.1 * vdd
    inside = (time >= begin) & (time <= end)
    index = np.flatnonzero(inside)
    if index.size < 2:
        raise MeasurementError(f"no samples between {begin:.4g} and {end:.4g} s")
    low, high = max(index[0] - 1, 0), index[-1] + 2
    starts, stops, _ = transitions(time[low:high], signal[low:high], level, active_low)
    past = signal < level if active_low else signal > level
    on_at_begin = bool(np.interp(begin, time, past.astype(float)) > 0.5)
    on_at_end = bool(np.interp(end, time, past.astype(float)) > 0.5)
    starts = starts[(starts >= begin) & (starts <= end)]
    stops = stops[(stops >= begin) & (stops <= end)]
    turn_off = end if on_at_end else (stops[-1] if stops.size else None)
    turn_on = begin if on_at_begin else (starts[0] if starts.size else None)
    return turn_off, turn_on


def boundary_gaps(data, vdd, lines, pairs, start=START, stop=STOP):
    """Smallest gap at each quarter boundary, in s, between lines leaving conduction and lines entering it.

    lines maps a name to (quarters, active low). pairs(off, on) says whether a pair is judged. A boundary
    where no pair switched is left out; a line still conducting through the boundary gives a negative gap.
    """
    time = data["time"]
    gaps = []
    for boundary in np.arange(start, stop + QUARTER / 2, QUARTER):
        before = int(round((boundary - start) / QUARTER) - 1) % 4
        after = (before + 1) % 4
        edges = {}
        for name, (quarters, active_low) in lines.items():
            if (before in quarters) == (after in quarters):
                continue
            turn_off, turn_on = switch_times(time, data[name], vdd, active_low, boundary - QUARTER / 2, boundary + QUARTER / 2)
            edges[name] = turn_off if before in quarters else turn_on
        offs = {name: t for name, t in edges.items() if before in lines[name][0] and t is not None}
        ons = {name: t for name, t in edges.items() if after in lines[name][0] and t is not None}
        judged = [ons[on] - offs[off] for off in offs for on in ons if pairs(off, on)]
        if judged:
            gaps.append(min(judged))
    if not gaps:
        raise MeasurementError("no quarter boundary had a line leave and another enter conduction")
    return np.array(gaps)


def pulses(time, signal, level, active_low):
    """(start, stop) of each stretch past a level; a pulse cut by the record's ends stops there."""
    starts, stops, on_first = transitions(time, signal, level, active_low)
    if on_first:
        starts = np.concatenate([[time[0]], starts])
    if stops.size < starts.size:
        stops = np.concatenate([stops, [time[-1]]])
    return starts, stops


def phase_faults(data, vdd, start=START, stop=STOP):
    """Missing and extra pulses over the window: every line pulses once in each of its quarters, centred there."""
    slots = int(round((stop - start) / QUARTER))
    faults = 0
    for name, (quarters, active_low) in PHASES.items():
        starts, stops = pulses(data["time"], data[name], vdd / 2, active_low)
        middles = (starts + stops) / 2
        middles = middles[(middles >= start) & (middles < start + slots * QUARTER)]
        counts = np.bincount(((middles - start) // QUARTER).astype(int), minlength=slots)
        expected = np.array([1 if slot % 4 in quarters else 0 for slot in range(slots)])
        faults += int(np.abs(counts - expected).sum())
    return faults


def shortest_high(data, vdd, start=START, stop=STOP):
    """Shortest time any phase line spends within 10% of its on rail, over pulses centred in the window."""
    shortest = np.inf
    for name, (_, active_low) in PHASES.items():
        level = 0.1 * vdd if active_low else 0.9 * vdd
        starts, stops = pulses(data["time"], data[name], level, active_low)
        middles = (starts + stops) / 2
        keep = (middles >= start) & (middles < stop)
        if np.any(keep):
            shortest = min(shortest, float(np.min(stops[keep] - starts[keep])))
    if not np.isfinite(shortest):
        raise MeasurementError("no phase line reached its on rail in the window")
    return shortest


def mean_current(data, start=START, stop=STOP):
    """Mean current drawn from the clkgen supply over the window, in A."""
    time = data["time"]
    window = (time >= start) & (time <= stop)
    # ngspice gives a source's current into its + node, so the drawn current is its negative
    return float(-np.trapezoid(data["i(vclk)"][window], time[window]) / (time[window][-1] - time[window][0]))


def figures(data):
    vdd = supply(data)
    gap = boundary_gaps(data, vdd, PHASES, lambda off, on: True)
    drive_lines = {**PRECHARGE, **SHARE}
    drive_gap = boundary_gaps(data, vdd, drive_lines, lambda off, on: (off in PRECHARGE) != (on in PRECHARGE))
    return {
        "gap_ns": 1e9 * float(gap.min()),
        "phase_faults": phase_faults(data, vdd),
        "drv_gap_ns": 1e9 * float(drive_gap.min()),
        "high_ns": 1e9 * shortest_high(data, vdd),
        "supply_ua": 1e6 * mean_current(data),
    }


def main():
    data = read_record(run_folder() / "clkgen_gap.dat")
    values = figures(data)
    print(f"gap_ns = {values['gap_ns']:.3f}")
    print(f"phase_faults = {values['phase_faults']}")
    print(f"drv_gap_ns = {values['drv_gap_ns']:.3f}")
    print(f"high_ns = {values['high_ns']:.2f}")
    print(f"supply_ua = {values['supply_ua']:.2f}")


if __name__ == "__main__":
    main()
