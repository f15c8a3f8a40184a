"""Command of the stair bench: four ngspice runs of four codes each, from power-up, started together."""

import argparse
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import schedule, stair
from .linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stair.sp"
INCLUDE = re.compile(r"""(?i)^\s*\.include\s+['"]?([^'"\s]+)""")
# A missing sequencer object only warns in ngspice, and the chain then converts code 0 throughout.
FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                     r"|unable to open input file|mismatched xspice/co-simulator")


def flatten(path, parents=()):
    """Lines of a project file with $ROOT filled in and the project's own includes read in."""
    if path in parents:
        raise MeasurementError(f"{path} includes itself")
    text = re.sub(r"\$\{ROOT\}|\$ROOT\b", str(ROOT), path.read_text())
    lines = []
    for line in re.sub(r"\n\s*\+", " ", text).split("\n"):
        match = INCLUDE.match(line)
        if match and Path(match[1]).resolve().is_relative_to(ROOT):
            lines += flatten(Path(match[1]).resolve(), (*parents, path))
        else:
            lines.append(line)
    return lines


def link_cosim(lines, folder):
    """Link each d_cosim simulation object into the run folder.

    ngspice lowers the case of a path in sim_args, so a path with capitals would not be found.
    """
    linked, count = [], 0
    for line in lines:
        match = re.match(r'(?i)(\.model\s.*\bsim_args\s*=\s*\[\s*")(/[^"]+)(".*)', line)
        if match:
            place = folder / f"cosim{count}"
            count += 1
            place.unlink(missing_ok=True)
            place.symlink_to(match[2])
            line = f"{match[1]}./{place.name}{match[3]}"
        linked.append(line)
    return linked


def write_coded_deck(folder, deck, run, codes, words, header, netlist):
    """run.sp of one run of a chain bench whose data sources hold codes for words each, from
    power-up; its stop time follows from them."""
    title, *body = flatten(deck)
    lines = [
        f"{title.strip()} (run {run}: codes {' '.join(map(str, codes))}, "
        f"{' '.join(map(str, schedule.lengths(codes, words)))} words)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f".param stop_time={schedule.stop_time(codes, words):.9g}",
        *schedule.stimulus(codes, words),
        *link_cosim(body, folder),
    ]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def write_deck(folder, run, header, netlist):
    codes = schedule.STAIR_RUNS[run]
    title, *body = flatten(DECK)
    lines = [
        f"{title.strip()} (run {run}: codes {' '.join(map(str, codes))})",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "xdata " + " ".join(f"d{bit}" for bit in range(10)) + f" stair_run{run}",
        *link_cosim(body, folder),
    ]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")


def simulate(folder):
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=log, stderr=subprocess.STDOUT)
    return done.returncode, time.monotonic() - start


def failures(folder, returncode, record):
    """What went wrong in a run, from its exit code and its log."""
    found = [] if returncode == 0 else [f"ngspice exited with {returncode}"]
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    found += [line.strip() for line in text.split("\n") if FAILURE.search(line)]
    if not (folder / record).is_file():
        found.append(f"no {record}")
    return found


def signoff_paths(name):
    """Run folder, header and netlist that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as error:
        sys.exit(f"{name}: {error.args[0]} is not set; run this bench through signoff")


def run_split(name, runs, write, record, jobs):
    """Write and simulate the decks of a bench split over several runs, all from power-up, and exit
    with a list of what went wrong where any run failed.

    runs holds the codes of each run, and write(run_dir, run, header, netlist) writes run's deck.
    """
    folder, header, netlist = signoff_paths(name)

    # decks
    numbers = range(len(runs))
    for run in numbers:
        run_dir = stair.run_folder(folder, run)
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / record).unlink(missing_ok=True)
        write(run_dir, run, header, netlist)

    # simulations
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(simulate, [stair.run_folder(folder, run) for run in numbers]))

    failed = False
    for run, (returncode, seconds) in zip(numbers, outcomes):
        run_dir = stair.run_folder(folder, run)
        print(f"* run {run}: codes {' '.join(map(str, runs[run]))}, {seconds / 60:.1f} min")
        for problem in failures(run_dir, returncode, record)[:5]:
            print(f"{name}: run {run}: {problem}; see {run_dir / 'run.log'}", file=sys.stderr)
            failed = True
    if failed:
        sys.exit(1)
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=len(schedule.STAIR_RUNS), help="runs at once")
    jobs = parser.parse_args().jobs

    folder = run_split("stair_bench", schedule.STAIR_RUNS, write_deck, "stair.dat", jobs)

    # figures
    try:
        stair.report(folder)
    except MeasurementError as error:
        sys.exit(f"stair_bench: {error}")


if __name__ == "__main__":
    main()
