"""Command of the agree bench: the chain and the real-number model on the same codes at one corner."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import chain, schedule
from .linearity import MeasurementError, endpoint_line, errors_lsb
from .stair_bench import run_split, signoff_paths, write_coded_deck
from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "agree.sp"
RECORD = "agree.dat"

# Two runs from power-up, each its own ngspice. The inner codes sit in every quarter of the range
# and away from the mid-scale pair, where neither the endpoint line nor the model's share-charge
# fit (codes 0, 511, 512 and 1023) fixes the answer. Run 0 keeps code 0 through reset, and run 1
# steps from it to full scale at the release, as the codes bench's first code does. Every code
# is held and read as the codes bench reads its codes.
RUNS = ((0, 128, 256), (1023, 896, 767))
WORDS = schedule.CODES_SAMPLES

# Words that the model sees before a run's first word: the reset code until the release of
# reset, then the first code, which the sequencer loads at the clk1 edge after the release.
PREFIX = int(round(schedule.START / schedule.PERIOD))
RELEASE = 9

# simulator work of a run, as rusage prints it
COUNTS = ("Accepted timepoints", "Rejected timepoints", "Transient iterations")


def stop_time(run):
    return schedule.stop_time(RUNS[run], WORDS)


def write_deck(folder, run, header, netlist):
    write_coded_deck(folder, DECK, run, RUNS[run], WORDS, header, netlist)


def model_words(run):
    """Every word the model converts for a run, from its period 0 at the chain's time 0."""
    codes = RUNS[run]
    words = [0] * RELEASE + [codes[0]] * (PREFIX - RELEASE)
    for code in codes:
        words += [code] * WORDS
    # the last code stays on d until the chain's run ends
    words += [codes[-1]] * (schedule.LATENCY + 1)
    return np.array(words, dtype=int)


def window(model_reads, run):
    """The model's reads of the periods that hold the run's words, in the chain's read order:
    row n is read in the period of the chain's word n plus the latency."""
    first = PREFIX + schedule.LATENCY
    total = schedule.words(RUNS[run], WORDS)
    model_reads = np.asarray(model_reads, dtype=float)
    if model_reads.ndim != 2 or model_reads.shape[0] < first + total or model_reads.shape[1] != 2:
        raise MeasurementError(f"model reads of shape {model_reads.shape}, need {first + total} periods of two holds")
    return model_reads[first:first + total]


def model_means(reads, run):
    """Mean of the last reads of each of a run's codes, one row per hold, as held_means takes them
    from the chain: shape (2, codes)."""
    codes = RUNS[run]
    reads = np.asarray(reads, dtype=float)
    if reads.shape != (schedule.words(codes, WORDS), 2) or not np.all(np.isfinite(reads)):
        raise MeasurementError(f"model reads of shape {reads.shape}, or not finite")
    means = np.empty((2, len(codes)))
    for index, (_, first, words) in enumerate(schedule.blocks(codes, WORDS)):
        means[:, index] = reads[first + words - schedule.AVERAGED:first + words].mean(axis=0)
    return means


def code_errors(codes, means):
    """Error of each hold's mean from the endpoint line through both holds' mean end codes, in LSB."""
    codes = np.asarray(codes, dtype=float)
    line = endpoint_line(codes, means.mean(axis=0))
    return np.array([errors_lsb(codes, row, line) for row in means])


def compare(chain_means, model_means_):
    """Largest difference in settled-code error between model and chain, the chain's own largest
    error, the codes and both errors (shape (2, codes), each in LSB of its own line).

    Both take (codes, means) pairs of each run, means as held_means gives them."""
    codes, chain_joined = chain.joined(chain_means)
    model_codes, model_joined = chain.joined(model_means_)
    if not np.array_equal(codes, model_codes):
        raise MeasurementError("the chain and the model hold different codes")
    chain_errors = code_errors(codes, chain_joined)
    model_errors = code_errors(codes, model_joined)
    difference = float(np.max(np.abs(model_errors - chain_errors)))
    return difference, float(np.max(np.abs(chain_errors))), codes, chain_errors, model_errors


def run_counts(text):
    """Accepted and rejected timepoints and transient iterations of a run, from its rusage lines."""
    counts = {}
    for name in COUNTS:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\d+)\s*$", text)
        if len(found) != 1:
            raise MeasurementError(f"the run's log gives {name.lower()} {len(found)} times")
        counts[name] = int(found[0])
    return counts


def model_side(folder, header, netlist):
    """The model's (codes, means) of each run, at this corner's parameters."""
    from . import model

    parameters = model.collect(folder / "model", header, netlist, jobs=1)
    return [(RUNS[run], model_means(window(model.run(parameters, model_words(run), folder / "model" / f"run{run}"), run), run))
            for run in range(len(RUNS))]


def chain_side(folder):
    """The chain's (codes, means) of each run, read as the codes bench reads its codes."""
    means = []
    for run in range(len(RUNS)):
        data = read_wrdata(chain.split_run_folder(folder, run) / RECORD, chain.SIGNALS)
        means.append((RUNS[run], chain.held_means(data, RUNS[run], WORDS)))
    return means


def report(chain_means, model_means_):
    difference, chain_error, codes, chain_errors, model_errors = compare(chain_means, model_means_)
    order = np.argsort(codes)
    for hold in range(2):
        print(f"* hold {hold} settled-code error, chain / model (LSB): " + " ".join(
            f"{int(codes[index])}: {chain_errors[hold, index]:+.4f} / {model_errors[hold, index]:+.4f}"
            for index in order))
    print(f"diff_lsb = {difference:.4f}")
    print(f"chain_err_lsb = {chain_error:.4f}")


def print_counts(folder):
    for run in range(len(RUNS)):
        log = chain.split_run_folder(folder, run) / "run.log"
        counts = run_counts(log.read_text(errors="replace"))
        print(f"* run {run} work: " + ", ".join(f"{count} {name.lower()}" for name, count in counts.items()))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=len(RUNS), help="chain runs at once")
    jobs = parser.parse_args().jobs
    folder, header, netlist = signoff_paths("agree")

    # The model's block runs go beside the chain's runs, which take far longer.
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_future = pool.submit(model_side, folder, header, netlist)
        run_split("agree", RUNS, write_deck, RECORD, jobs)
        try:
            model_means_ = model_future.result()
        except MeasurementError as error:
            sys.exit(f"agree: model: {error}")

    try:
        print_counts(folder)
        report(chain_side(folder), model_means_)
    except MeasurementError as error:
        sys.exit(f"agree: {error}")


if __name__ == "__main__":
    main()
