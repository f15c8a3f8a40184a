"""Figures of the stair bench from the records of its four runs."""

import sys
from pathlib import Path

from . import chain, schedule
from .linearity import MeasurementError


def run_folder(folder, run):
    return chain.split_run_folder(folder, run)


def read_runs(folder):
    """Codes and held means of every run, joined in run order: (codes, means of shape (2, 16))."""
    words = [schedule.stair_samples(codes) for codes in schedule.STAIR_RUNS]
    return chain.read_runs(folder, schedule.STAIR_RUNS, words, "stair.dat")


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
