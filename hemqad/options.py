"""err_lsb of codes under the chain's transient options against the reference: python3 -m hemqad.options FOLDER [CORNER ...]

Each option set runs the four codes of the codes bench as four one-code runs side by side
(benches/code_one.sp, benches/code_one_reference.sp), so that a reference corner takes the time
of one code. Their held means are joined into one endpoint line, as the codes bench draws it.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import chain, schedule
from .linearity import MeasurementError

CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = ("chosen", "reference")
LIMIT = 0.05                # LSB
FIGURE = re.compile(r"^\s*(code|hold0_v|hold1_v)\s*=\s*(\S+)\s*$")


def held(post_log):
    """(code, [hold0, hold1]) from a one-code run's post.log, or None where a figure is missing."""
    if not post_log.is_file():
        return None
    figures = {}
    for line in post_log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                return None
    if set(figures) != {"code", "hold0_v", "hold1_v"} or not all(map(math.isfinite, figures.values())):
        return None
    return int(figures["code"]), [figures["hold0_v"], figures["hold1_v"]]


def err_lsb(folder, corner, run):
    """The joined err_lsb of the one-code runs that `signoff sim --out folder` left, or None."""
    runs = sorted((Path(folder) / "spec" / f"code_{run}").glob(f"{corner}_code_*"))
    records = [held(path / "post.log") for path in runs]
    if None in records:
        return None
    codes = [code for code, _ in records]
    if sorted(codes) != sorted(schedule.CODES):
        return None
    means = np.array([means for _, means in records]).T
    try:
        error, _ = chain.worst_error(codes, means)
    except MeasurementError:
        return None
    return error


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
    figures = {run: {corner: err_lsb(folder / f"{run}.{corner}", corner, run) for corner in corners} for run in RUNS}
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
