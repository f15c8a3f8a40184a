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


def read_named(path, expected):
    """Table of a wrdata file written with wr_singlescale and wr_vecnames, whose header must be exactly
    the expected names (the scale first), in lower case."""
    try:
        with open(path) as file:
            header = file.readline().split()
            table = np.loadtxt(file, ndmin=2)
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable line ({error})") from None
    if [word.lower() for word in header] != list(expected):
        shown = " ".join(header[:6]) + (" ..." if len(header) > 6 else "")
        raise MeasurementError(f"{path}: header {shown} does not name the expected vectors")
    if table.shape[0] < 2 or table.shape[1] != len(expected):
        raise MeasurementError(f"{path}: {table.shape[1] if table.size else 0} columns and {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds NaN or infinity")
    return table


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
