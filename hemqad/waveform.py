"""Reading ngspice text output and picking held samples from it."""

from pathlib import Path

import numpy as np

from .linearity import MeasurementError


def read_wrdata(path, names):
    """Read a file from ngspice's wrdata (one time column before each vector) into named arrays.

    names lists the vectors in the order they were written. The time axis is taken from the first pair.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from None
    if table.size == 0:
        raise MeasurementError(f"{path}: no data")
    if table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)} for {names}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds NaN or infinity")
    data = {"time": table[:, 0]}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    if np.any(np.diff(data["time"]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return data


def sample(time, signal, instants):
    """The signal at each instant, interpolated; every instant must lie inside the record."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasurementError(
            f"sample instants {instants.min():.4g} to {instants.max():.4g} s lie outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    return np.interp(instants, time, signal)


def mean_power(time, volts_and_currents, start, stop):
    """Mean power delivered by sources over [start, stop]: pairs of (volts, current into the + node)."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"power window {start:.4g} to {stop:.4g} s lies outside the record")
    window = (time >= start) & (time <= stop)
    total = np.zeros(np.count_nonzero(window))
    for volts, current in volts_and_currents:
        # ngspice reports a source's current flowing into its + node, so delivered power is -v i
        total += -np.asarray(volts)[window] * np.asarray(current)[window]
    return float(np.trapezoid(total, time[window]) / (time[window][-1] - time[window][0]))
