"""Figures of the whole-chain benches, from the data that their decks write."""

import os
from pathlib import Path

import numpy as np

from . import schedule
from .linearity import MeasurementError, endpoint_line, errors_lsb
from .waveform import mean_power, read_wrdata, sample

SIGNALS = ("outp", "outn", "vdd", "ivdd", "refp", "irefp", "refn", "irefn", "vg1p", "vg1n")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def held_means(data, codes, samples, output=None):
    """Mean of the last reads of each code, one row per hold: shape (2, codes).

    samples is the words of every block, or a sequence with the words of each. output is the
    waveform read, the differential output unless given.
    """
    if output is None:
        output = data["outp"] - data["outn"]
    means = np.empty((2, len(codes)))
    for hold in range(2):
        for index, (_, first, words) in enumerate(schedule.blocks(codes, samples)):
            instants = schedule.read_instants(first, words, hold)
            means[hold, index] = sample(data["time"], output, instants).mean()
    return means


def joined(records):
    """Codes and held means of several records, side by side, so that one endpoint line spans them all.

    records holds (codes, means) pairs, means as held_means gives them.
    """
    if not records:
        raise MeasurementError("no records to join")
    for codes, means in records:
        if np.shape(means) != (2, len(codes)):
            raise MeasurementError(f"{len(codes)} codes but held means of shape {np.shape(means)}")
    codes = np.concatenate([np.asarray(codes, dtype=float) for codes, _ in records])
    means = np.hstack([np.asarray(means, dtype=float) for _, means in records])
    if np.unique(codes).size != codes.size:
        raise MeasurementError("a code is read in more than one record")
    return codes, means


def split_run_folder(folder, run):
    """Folder of run `run` of a bench that splits its codes over several runs."""
    return Path(folder) / f"run{run}"


def read_runs(folder, runs, words, record):
    """Codes and held means of split runs, joined in run order.

    runs holds the codes of each run, words the words of each run's blocks, and record the name of
    the wrdata file in each run's folder.
    """
    records = []
    for run, (codes, counts) in enumerate(zip(runs, words)):
        data = read_wrdata(split_run_folder(folder, run) / record, SIGNALS)
        records.append((codes, held_means(data, codes, counts)))
    return joined(records)


def worst_error(codes, means):
    """Largest error of either hold from one endpoint line through both holds' mean end codes.

    With equal holds the end codes have no error; a hold that differs shows there too.
    """
    codes = np.asarray(codes, dtype=float)
    line = endpoint_line(codes, means.mean(axis=0))
    errors = np.array([errors_lsb(codes, row, line) for row in means])
    return float(np.max(np.abs(errors))), line


def ripple_lsb(means, line):
    """Largest difference between the two holds of a period at a steady code."""
    return float(np.max(np.abs(means[0] - means[1])) / abs(line[0]))


def power_mw(data, codes, samples):
    start = schedule.START
    stop = schedule.START + schedule.words(codes, samples) * schedule.PERIOD
    pairs = [(data["vdd"], data["ivdd"]), (data["refp"], data["irefp"]), (data["refn"], data["irefn"])]
    return 1e3 * mean_power(data["time"], pairs, start, stop)


def virtual_ground_cm(data, codes, samples):
    """Mean common mode of the first integrator's inputs while converting."""
    start = schedule.START
    stop = schedule.START + schedule.words(codes, samples) * schedule.PERIOD
    window = (data["time"] >= start) & (data["time"] <= stop)
    return float(np.mean((data["vg1p"][window] + data["vg1n"][window]) / 2))


def output_common_mode(data, codes, samples):
    """Mean of the outputs' common mode, (outp + outn) / 2, over the reads of every code, both holds (V).

    Every code has the same number of reads, so this is the mean of its held means.
    """
    return float(held_means(data, codes, samples, 0.5 * (data["outp"] + data["outn"])).mean())


def load(name):
    return read_wrdata(run_folder() / f"{name}.dat", SIGNALS)
