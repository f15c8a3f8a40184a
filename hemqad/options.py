"""err_lsb of codes under the chain's transient options against the reference: python3 -m hemqad.options FOLDER [CORNER ...]"""

import csv
import math
import sys
from pathlib import Path

from .linearity import MeasurementError

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ("chosen", "reference")
ROW = "settled_error"       # the row of codes.err_lsb that is judged at every corner
LIMIT = 0.05                # LSB


def err_lsb(folder, corner):
    """The row's figure at the corner in the values that `signoff sim --out folder` left, or None."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        return None
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            if entry.get("row") == ROW and (entry.get("where") or "").split(" ")[0] == corner:
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    return None
                return value if math.isfinite(value) else None
    return None


def compare(chosen, reference, corners=CORNERS, limit=LIMIT):
    """Table lines and the problems found, from {corner: err_lsb or None} for both option sets."""
    lines = [f"{'corner':<10}{'chosen':>10}{'reference':>11}{'difference':>12}"]
    problems = []
    for corner in corners:
        ours, theirs = chosen.get(corner), reference.get(corner)
        if ours is None or theirs is None:
            missing = [name for name, value in zip(RUNS, (ours, theirs)) if value is None]
            problems.append(f"{corner}: no err_lsb from the {' and '.join(missing)} run{'s' * (len(missing) > 1)}")
            lines.append(f"{corner:<10}{'-' if ours is None else f'{ours:.4f}':>10}"
                         f"{'-' if theirs is None else f'{theirs:.4f}':>11}{'-':>12}")
            continue
        difference = ours - theirs
        lines.append(f"{corner:<10}{ours:>10.4f}{theirs:>11.4f}{difference:>+12.4f}")
        if abs(difference) > limit:
            problems.append(f"{corner}: err_lsb differs by {difference:+.4f} LSB, more than {limit} LSB")
    return lines, problems


def main(argv):
    if not argv:
        raise MeasurementError("usage: python3 -m hemqad.options FOLDER [CORNER ...]")
    folder, corners = Path(argv[0]), tuple(argv[1:]) or CORNERS
    figures = {run: {corner: err_lsb(folder / f"{run}.{corner}", corner) for corner in corners} for run in RUNS}
    lines, problems = compare(figures["chosen"], figures["reference"], corners)
    print("\n".join(lines))
    for problem in problems:
        print(f"options-check: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasurementError as error:
        sys.exit(f"options-check: {error}")
