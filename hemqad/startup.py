"""Start-up of the chain from power-up: start_us, filter_peak_v and the sequencer's outputs around
reset, printed by the codes bench."""

import re

import numpy as np

from . import schedule
from .linearity import MeasurementError
from .waveform import read_wrdata, sample

FILTER_SIGNALS = ("filtp", "filtn", "v1p", "v1n")
SEQUENCER_SIGNALS = ("vdd",) + tuple(f"s{bit}" for bit in range(10))
TOLERANCE_LSB = 0.5
QUARTER = schedule.PERIOD / 4

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def release_time(deck):
    """Instant at which the deck's vrst source leaves 0 V for good, from its pwl."""
    try:
        text = open(deck).read()
    except FileNotFoundError:
        raise MeasurementError(f"{deck}: no such file") from None
    lines = re.findall(r"^vrst\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)", text, flags=re.IGNORECASE | re.MULTILINE)
    if len(lines) != 1:
        raise MeasurementError(f"{deck}: {len(lines)} pwl lines for vrst, expected one")
    words = lines[0].split()
    if len(words) < 4 or len(words) % 2:
        raise MeasurementError(f"{deck}: vrst pwl({lines[0]}) is not a list of time and value pairs")
    try:
        times = [spice_number(word) for word in words[0::2]]
    except ValueError as error:
        raise MeasurementError(f"{deck}: vrst time {error} is not a number") from None
    low = [word in ("0", "0.0") for word in words[1::2]]
    if not low[0] or all(low) or any(low[low.index(False):]):
        raise MeasurementError(f"{deck}: vrst pwl({lines[0]}) does not rise once from 0 V")
    return times[low.index(False)]


def start_us(data, means, line, release, codes=schedule.CODES, samples=schedule.CODES_SAMPLES):
    """Microseconds from the release of reset to the first read of the first code after which every
    later read of it, in either hold, stays within 0.5 LSB of that hold's settled mean.

    means and line come from chain.held_means and chain.worst_error.
    """
    lsb = abs(line[0])
    _, first, words = schedule.blocks(codes, samples)[0]
    output = data["outp"] - data["outn"]
    periods = first + np.arange(words) + schedule.LATENCY
    instants, errors = [], []
    for hold in range(2):
        reads = schedule.START + periods * schedule.PERIOD + schedule.READS[hold]
        instants.append(reads)
        errors.append((sample(data["time"], output, reads) - means[hold][0]) / lsb)
    instants, errors = np.concatenate(instants), np.concatenate(errors)
    order = np.argsort(instants)
    instants, errors = instants[order], errors[order]
    outside = np.flatnonzero(np.abs(errors) > TOLERANCE_LSB)
    if outside.size and outside[-1] == instants.size - 1:
        raise MeasurementError(f"code {codes[0]} is still {errors[-1]:.2f} LSB off at its last read")
    settled = instants[outside[-1] + 1] if outside.size else instants[0]
    if settled <= release:
        raise MeasurementError(f"the first settled read at {settled * 1e6:.3f} us is not after the release of reset")
    return (settled - release) * 1e6


def filter_peak_v(data):
    """Highest voltage on any of the filter's output and first-integrator nodes over the run."""
    return float(max(np.max(data[name]) for name in FILTER_SIGNALS))


def load_filter(folder):
    return read_wrdata(folder / "filter.dat", FILTER_SIGNALS)


def sequencer_reads(data, release):
    """Reads of s[9:0] in the middle of every quarter from the end of the supply ramp, as fractions
    of the supply at that instant: (instants, levels of shape (reads, 10)).

    The sequencer's outputs move on clock edges, at quarter boundaries, so mid-quarter reads miss
    the bridges' edges.
    """
    time = data["time"]
    first = np.ceil(schedule.RAMP / QUARTER) * QUARTER + QUARTER / 2
    instants = np.arange(first, time[-1], QUARTER)
    if instants.size == 0 or instants[0] >= release:
        raise MeasurementError("no read of s between the end of the supply ramp and the release of reset")
    if instants[-1] <= release:
        raise MeasurementError("no read of s after the release of reset")
    supply = sample(time, data["vdd"], instants)
    if np.any(supply <= 0):
        raise MeasurementError("the supply is not up at a read of s")
    levels = np.column_stack([sample(time, data[f"s{bit}"], instants) for bit in range(10)])
    return instants, levels / supply[:, None]


def reset_s_high(instants, levels, release):
    """Reads of any bit of s above a quarter of the supply while reset is held (the reset code is 0)."""
    return int(np.count_nonzero(levels[instants < release] > 0.25))


def s_unknown(levels):
    """Reads of any bit of s between a quarter and three quarters of the supply. The bridges show an
    unknown output as half the supply."""
    return int(np.count_nonzero((levels > 0.25) & (levels < 0.75)))


def load_sequencer(folder):
    return read_wrdata(folder / "sequencer.dat", SEQUENCER_SIGNALS)
