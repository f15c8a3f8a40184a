"""Figures of the stair bench from the records of its four runs."""

import sys
from pathlib import Path

from . import chain, schedule
from .linearity import MeasurementError
from .waveform import read_wrdata


def run_folder(folder, run):
    return Path(folder) / f"run{run}"


def read_runs(folder):
    """Codes and held means of every run, joined in run order: (codes, means of shape (2, 16))."""
    records = []
    for run, codes in enumerate(schedule.STAIR_RUNS):
        data = read_wrdata(run_folder(folder, run) / "stair.dat", chain.SIGNALS)
        records.append((codes, chain.held_means(data, codes, schedule.stair_samples(codes))))
    return chain.joined(records)


def report(folder):
    codes, means = read_runs(folder)
    error, line = chain.worst_error(codes, means)
    print(f"err_lsb = {error:.4f}")
    print(f"ripple_lsb = {chain.ripple_lsb(means, line):.4f}")
    print("* codes: " + " ".join(str(int(code)) for code in codes))
    for hold in range(2):
        print("* hold %d means (mV): %s" % (hold, " ".join(f"{1e3 * value:.3f}" for value in means[hold])))


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: python3 -m hemqad.stair [RUN_FOLDER]")
    try:
        report(Path(sys.argv[1]) if len(sys.argv) == 2 else chain.run_folder())
    except MeasurementError as error:
        sys.exit(f"stair: {error}")


if __name__ == "__main__":
    main()
