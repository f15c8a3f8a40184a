"""Endpoint line, settled-code error, INL and DNL of a converter transfer."""

import numpy as np


class MeasurementError(ValueError):
    """Raised when the data cannot give a figure."""


def _clean(codes, values):
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape:
        raise MeasurementError(f"codes and values must be 1-D and equal in length, got {codes.shape} and {values.shape}")
    if codes.size < 2:
        raise MeasurementError("need at least two codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise MeasurementError("codes or values hold NaN or infinity")
    return codes, values


def endpoint_line(codes, values):
    """Line through the outputs at the lowest and highest code: (lsb, offset), value = offset + lsb * code."""
    codes, values = _clean(codes, values)
    low, high = np.argmin(codes), np.argmax(codes)
    if codes[high] == codes[low]:
        raise MeasurementError("the endpoint codes are equal")
    lsb = (values[high] - values[low]) / (codes[high] - codes[low])
    if lsb == 0:
        raise MeasurementError("the endpoint line is flat, so an LSB has no size")
    return lsb, values[low] - lsb * codes[low]


def errors_lsb(codes, values, line=None):
    """Signed distance of each output from the endpoint line, in LSB of that line."""
    codes, values = _clean(codes, values)
    lsb, offset = endpoint_line(codes, values) if line is None else line
    return (values - (offset + lsb * codes)) / lsb


def settled_error_lsb(codes, values, line=None):
    """Largest magnitude of the error from the endpoint line, in LSB."""
    return float(np.max(np.abs(errors_lsb(codes, values, line))))


def inl_dnl(values):
    """INL and DNL of a full transfer (one output per code, codes 0 to N-1), in LSB of the endpoint line."""
    values = np.asarray(values, dtype=float)
    codes = np.arange(values.size, dtype=float)
    inl = errors_lsb(codes, values)
    lsb, _ = endpoint_line(codes, values)
    dnl = np.diff(values) / lsb - 1.0
    return inl, dnl


def transfer_lsb(values, codes=1024):
    """Largest |INL| and |DNL| of a full transfer of exactly `codes` outputs, in LSB of its endpoint line."""
    values = np.asarray(values, dtype=float)
    if values.shape != (codes,):
        raise MeasurementError(f"a transfer of {codes} codes needs {codes} outputs, got shape {values.shape}")
    inl, dnl = inl_dnl(values)
    return float(np.max(np.abs(inl))), float(np.max(np.abs(dnl)))


def worst(figures, lowest=False):
    """(index, value) of the worst of several figures: the largest, or the lowest where lowest is set."""
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1 or figures.size == 0:
        raise MeasurementError(f"need a 1-D list of figures, got shape {figures.shape}")
    if np.any(np.isnan(figures)):
        raise MeasurementError("a figure is NaN")
    index = int(np.argmin(figures) if lowest else np.argmax(figures))
    return index, float(figures[index])
