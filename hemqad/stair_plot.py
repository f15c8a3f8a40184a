"""Staircase plot from the records of a stair run: python3 -m hemqad.stair_plot RUN_FOLDER OUTPUT.png"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

from . import chain, stair
from .linearity import MeasurementError

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

LIMIT = 1.0   # LSB, the specification's staircase row


def plot(folder, output, source):
    codes, means = stair.read_runs(folder)
    error, line = chain.worst_error(codes, means)
    lsb, offset = line
    errors = [chain.errors_lsb(codes, row, line) for row in means]

    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100,
                                          gridspec_kw={"height_ratios": (3, 2)})
    span = np.array([0, 1023])
    upper.plot(span, 1e3 * (offset + lsb * span), color="0.6", linewidth=1, label="endpoint line")
    upper.plot(codes, 1e3 * means.mean(axis=0), "o", color="C0", markersize=4, label="held output, mean of both holds")
    upper.set_ylabel("outp - outn (mV)")
    upper.legend(loc="upper left", fontsize=8, frameon=False)
    upper.grid(color="0.9")

    # open squares for the second hold, so that equal holds still show both
    lower.plot(codes, errors[0], "o", markersize=3.5, color="C1", label="hold 0")
    lower.plot(codes, errors[1], "s", markersize=6, markerfacecolor="none", color="C2", label="hold 1")
    for level in (-LIMIT, LIMIT):
        lower.axhline(level, color="0.5", linestyle="--", linewidth=0.8, label="limit" if level > 0 else None)
    lower.axhline(0, color="0.8", linewidth=0.8)
    reach = max(1.5 * LIMIT, 1.1 * np.max(np.abs(errors)))
    lower.set_ylim(-reach, reach)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(-30, 1053)
    lower.legend(loc="best", fontsize=8, ncol=3, framealpha=0.9)
    lower.grid(color="0.9")

    figure.suptitle(f"HEMQAD staircase, {source}: err_lsb {error:.3f}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Staircase plot from the records of a stair run.")
    parser.add_argument("folder", type=Path, help="the stair bench's run folder, which holds run0 to run3")
    parser.add_argument("output", type=Path)
    parser.add_argument("--source", help="where the data comes from, for the title (default: extracted core and the folder's corner)")
    arguments = parser.parse_args()
    try:
        plot(arguments.folder, arguments.output, arguments.source or f"extracted core, {arguments.folder.resolve().name}")
    except MeasurementError as error:
        sys.exit(f"stair_plot: {error}")


if __name__ == "__main__":
    main()
