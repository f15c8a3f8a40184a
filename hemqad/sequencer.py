"""Command of the seq_tb and seq_reset benches: the sequencer's testbenches in Icarus."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


@dataclass(frozen=True)
class Bench:
    top: str
    sources: tuple
    figure: str
    counted: str


BENCHES = {
    "seq_tb": Bench("seq_tb", ("tb/seq_tb.sv", "rtl/qdac_seq.sv", "model/hemqad_model.sv"), "failures", "checks"),
    "seq_reset": Bench("seq_reset", ("tb/seq_reset.sv", "rtl/qdac_seq.sv"), "unknowns", "samples"),
}

# vvp's own reports of $fatal and $error
STOPPED = re.compile(r"^(FATAL|ERROR)\b")


def result(name, text):
    """(figure, count of checks) from the last line of a testbench's log.

    The log must end with "NAME: N FIGURE in M COUNTED", with no $fatal or $error before it
    and at least one check made.
    """
    bench = BENCHES[name]
    lines = [line.rstrip() for line in text.split("\n") if line.strip()]
    stopped = [line for line in lines if STOPPED.match(line)]
    if stopped:
        raise MeasurementError(f"the simulation reports {stopped[0]!r}")
    if not lines or not lines[-1].startswith(f"{name}:"):
        raise MeasurementError(f"the log has no final line of {name}")
    match = re.fullmatch(rf"{name}: (\d+) {bench.figure} in (\d+) {bench.counted}", lines[-1])
    if not match:
        raise MeasurementError(f"garbled final line {lines[-1]!r}")
    figure, count = int(match[1]), int(match[2])
    if count == 0:
        raise MeasurementError(f"{name} made no check")
    return figure, count


def run(name, root, folder):
    """Compile and run one testbench in folder; the log text."""
    bench = BENCHES[name]
    sources = [root / source for source in bench.sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise MeasurementError(f"missing {', '.join(missing)}")

    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    binary.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    # compile
    with open(folder / f"{name}.compile.log", "w") as output:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", bench.top, "-o", str(binary), *map(str, sources)],
                                  stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
    if compiled.returncode != 0 or not binary.is_file():
        raise MeasurementError(f"iverilog exited with {compiled.returncode}; see {folder / f'{name}.compile.log'}")

    # simulate
    with open(log, "w") as output:
        ran = subprocess.run(["vvp", "-N", str(binary)], cwd=folder, stdin=subprocess.DEVNULL,
                             stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if ran.returncode != 0:
        raise MeasurementError(f"vvp exited with {ran.returncode}; see {log}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--root", type=Path, default=ROOT, help="tree that holds rtl/, tb/ and model/")
    arguments = parser.parse_args(argv)

    folder = arguments.out or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        sys.exit(f"{arguments.bench}: give --out or run this bench through signoff")

    try:
        text = run(arguments.bench, arguments.root.resolve(), folder.resolve())
        figure, count = result(arguments.bench, text)
    except MeasurementError as error:
        sys.exit(f"{arguments.bench}: {error}")

    for line in text.split("\n"):
        if line.strip():
            print(f"* {line.rstrip()}")
    print(f"{BENCHES[arguments.bench].figure} = {figure}")


if __name__ == "__main__":
    main()
