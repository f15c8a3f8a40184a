"""Command of the bow bench: codes 0 and 256 in one run and 1023 and 767 in another, each from
power-up, judged against the endpoint line through 0 and 1023."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import chain, schedule
from .linearity import MeasurementError
from .stair_bench import flatten, link_cosim, run_split

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bow.sp"

# An odd bow about the endpoint line peaks near a quarter and three quarters of full scale,
# where 256 and 767 sit, and is zero at the codes of the codes bench. Each run starts at its
# end code, which steps from the reset code 0 by up to 1023 codes, and then steps 256 codes to
# its inner code. The filter's step response is within 0.05 LSB of a 1023-code step about
# 34 us after it, and of a 256-code step about 29 us after it, so the reads (the last 10 words)
# start 34 and 30 words after each step.
RUNS = ((0, 256), (1023, 767))
WORDS = ((40, 40), (44, 40))
RECORD = "bow.dat"


def stop_time(run):
    return schedule.stop_time(RUNS[run], WORDS[run])


def write_deck(folder, run, header, netlist):
    codes, words = RUNS[run], WORDS[run]
    title, *body = flatten(DECK)
    lines = [
        f"{title.strip()} (run {run}: codes {' '.join(map(str, codes))}, {' '.join(map(str, words))} words)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param stop_time={stop_time(run):.9g}",
        *schedule.stimulus(codes, words),
        *link_cosim(body, folder),
    ]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def read_runs(folder):
    """Codes and held means of both runs, joined: (codes, means of shape (2, 4))."""
    return chain.read_runs(folder, RUNS, WORDS, RECORD)


def report(folder):
    codes, means = read_runs(folder)
    error, line = chain.worst_error(codes, means)
    print(f"err_lsb = {error:.4f}")
    print(f"ripple_lsb = {chain.ripple_lsb(means, line):.4f}")
    order = np.argsort(codes)
    for hold in range(2):
        errors = chain.errors_lsb(codes, means[hold], line)
        print(f"* hold {hold} error (LSB): " + " ".join(f"{int(codes[index])}: {errors[index]:+.4f}" for index in order))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=len(RUNS), help="runs at once")
    parser.add_argument("--figures", metavar="FOLDER", help="print the figures of records already written")
    arguments = parser.parse_args()

    if arguments.figures:
        try:
            report(Path(arguments.figures))
        except MeasurementError as error:
            sys.exit(f"bow: {error}")
        return

    folder = run_split("bow", RUNS, write_deck, RECORD, arguments.jobs)

    # figures
    try:
        report(folder)
    except MeasurementError as error:
        sys.exit(f"bow: {error}")


if __name__ == "__main__":
    main()
