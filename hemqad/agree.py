"""Command of the agree bench: the chain and the real-number model on the same codes at one corner."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import chain, schedule
from .linearity import MeasurementError, endpoint_line, errors_lsb
from .stair_bench import flatten, link_cosim, run_split, signoff_paths
from .waveform import read_wrdata, sample

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "agree.sp"
RECORD = "agree.dat"

# The codes of the codes bench in two runs from power-up, each its own ngspice. Run 0 keeps code 0
# through reset, and run 1 steps from it to full scale at the release. A step of half scale is
# within about 0.1 LSB of its level 30 words after it, and each code's settled level is fitted
# with the model's own step response, for the chain and the model alike, so that a difference in
# the filter's dynamics costs a small part of what is left. With 20 words it cost 0.2 LSB at 511
# and 512, where the codes bench read the chain within 0.03 LSB of the line.
RUNS = ((0, 511), (1023, 512))
WORDS = ((30, 34), (34, 34))

# Words that the model sees before a run's first word: the reset code until the release of
# reset, then the first code, which the sequencer loads at the clk1 edge after the release.
PREFIX = int(round(schedule.START / schedule.PERIOD))
RELEASE = 9

# The step run: code 0 long enough to settle, then full scale.
STEP_AT = 60
STEP_WORDS = 140

# Two word instants before the first read at which the model's step response, differenced, gives
# two free responses of the filter for the state that power-up and reset leave in the chain.
# Three microseconds apart they are far from parallel.
FREE_AT = (PREFIX - 4, PREFIX - 7)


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


def model_words(run):
    """Every word the model converts for a run, from its period 0 at the chain's time 0."""
    codes, counts = RUNS[run], WORDS[run]
    words = [0] * RELEASE + [codes[0]] * (PREFIX - RELEASE)
    for code, count in zip(codes, counts):
        words += [code] * count
    # the last code stays on d until the chain's run ends
    words += [codes[-1]] * (schedule.LATENCY + 1)
    return np.array(words, dtype=int)


def step_words():
    """Words of the step run and of its reference at code 0."""
    step = np.zeros(STEP_WORDS, dtype=int)
    step[STEP_AT:] = 1023
    return step, np.zeros(STEP_WORDS, dtype=int)


def chain_reads(data, run):
    """Differential output at both read instants of every period that holds a word of the run: shape (words, 2)."""
    output = data["outp"] - data["outn"]
    periods = np.arange(sum(WORDS[run])) + schedule.LATENCY
    reads = np.empty((len(periods), 2))
    for hold in range(2):
        instants = schedule.START + periods * schedule.PERIOD + schedule.READS[hold]
        reads[:, hold] = sample(data["time"], output, instants)
    return reads


def window(model_reads, run):
    """The model's reads in the periods that chain_reads covers."""
    first = PREFIX + schedule.LATENCY
    total = sum(WORDS[run])
    model_reads = np.asarray(model_reads, dtype=float)
    if model_reads.ndim != 2 or model_reads.shape[0] < first + total or model_reads.shape[1] != 2:
        raise MeasurementError(f"model reads of shape {model_reads.shape}, need {first + total} periods of two holds")
    return model_reads[first:first + total]


def step_response(step_reads, reference_reads):
    """The model's response to a word step, at both holds, 0 before the step word and 1 when settled:
    shape (periods after the step word, 2)."""
    step_reads = np.asarray(step_reads, dtype=float)
    if step_reads.shape != np.shape(reference_reads) or step_reads.shape != (STEP_WORDS, 2):
        raise MeasurementError(f"step reads of shape {step_reads.shape}, need ({STEP_WORDS}, 2)")
    change = (step_reads - np.asarray(reference_reads, dtype=float))[STEP_AT:]
    final = change[-10:].mean(axis=0)
    if not np.all(np.isfinite(change)) or np.any(np.abs(final) < 0.1):
        raise MeasurementError("the model's output does not follow a full-scale step")
    if np.any(np.abs(change[:schedule.LATENCY - 1]) > 1e-9):
        raise MeasurementError("the model's output moves before a new word can reach it")
    if np.any(np.abs(change[-10:] - final) > 1e-4 * np.abs(final)):
        raise MeasurementError("the model's step response has not settled by the end of its run")
    return change / final


def shifted(response, periods, delay):
    """response delayed by `delay` words, at read periods `periods`; 0 before it, settled after its end."""
    index = np.asarray(periods) - delay
    out = np.zeros((len(index), 2))
    inside = (index >= 0) & (index < len(response))
    out[inside] = response[index[inside]]
    out[index >= len(response)] = response[-1]
    return out


def design(response, run):
    """Columns of a run's fit for each hold: a settled level for each of its codes, then two free
    responses.

    Before the first read, the reset code's own share of the output has become a free response, so
    it is fitted as a level only where the run holds code 0 on."""
    codes, counts = RUNS[run], WORDS[run]
    total = sum(counts)
    periods = PREFIX + np.arange(total) + schedule.LATENCY
    levels = sorted(set(codes))
    columns = {code: np.zeros((total, 2)) for code in levels}

    # reset code until the release, then the run's blocks
    if 0 in columns:
        columns[0] += 1 - shifted(response, periods, RELEASE)
    columns[codes[0]] += shifted(response, periods, RELEASE)
    for code, first, count in schedule.blocks(codes, counts):
        if first:
            columns[code] += shifted(response, periods, PREFIX + first)
        if first + count < total:
            columns[code] -= shifted(response, periods, PREFIX + first + count)
    free = [shifted(response, periods, at) - shifted(response, periods, at + 1) for at in FREE_AT]
    return levels, [columns[code] for code in levels] + free


def settled_levels(reads, response, run):
    """Settled level of each of a run's codes at each hold, fitted to its reads:
    (levels (2, codes of the run), largest difference between the reads and the fit)."""
    reads = np.asarray(reads, dtype=float)
    if reads.shape != (sum(WORDS[run]), 2) or not np.all(np.isfinite(reads)):
        raise MeasurementError(f"reads of shape {reads.shape}, or not finite")
    levels, columns = design(response, run)
    fitted = np.empty((2, len(levels)))
    residual = 0.0
    for hold in range(2):
        basis = np.column_stack([column[:, hold] for column in columns])
        if np.linalg.matrix_rank(basis) < basis.shape[1]:
            raise MeasurementError("the fit's columns are not independent")
        weights, *_ = np.linalg.lstsq(basis, reads[:, hold], rcond=None)
        fitted[hold] = weights[:len(levels)]
        residual = max(residual, float(np.max(np.abs(basis @ weights - reads[:, hold]))))
    wanted = [levels.index(code) for code in RUNS[run]]
    return fitted[:, wanted], residual


def joined_levels(reads, response):
    """Codes of every run and their settled levels side by side, with the largest residual of the fits."""
    means, residual = [], 0.0
    for run in range(len(RUNS)):
        levels, run_residual = settled_levels(reads[run], response, run)
        means.append(levels)
        residual = max(residual, run_residual)
    codes = [code for codes in RUNS for code in codes]
    return codes, np.hstack(means), residual


def code_errors(codes, levels):
    """Error of each hold's settled level from the endpoint line through both holds' mean end codes, in LSB."""
    codes = np.asarray(codes, dtype=float)
    line = endpoint_line(codes, levels.mean(axis=0))
    return np.array([errors_lsb(codes, row, line) for row in levels]), line


def compare(chain_reads_, model_reads_, response):
    """Largest difference in settled-code error between chain and model, the codes, both errors,
    and the chain fit's largest residual, all in LSB of the chain's line.

    Both reads hold one (words, 2) array for each run."""
    codes, chain_levels, residual = joined_levels(chain_reads_, response)
    _, model_levels, _ = joined_levels(model_reads_, response)
    chain_errors, line = code_errors(codes, chain_levels)
    model_errors, _ = code_errors(codes, model_levels)
    return (float(np.max(np.abs(chain_errors - model_errors))), codes, chain_errors, model_errors,
            residual / abs(line[0]))


def model_reads(folder, header, netlist):
    """The model's reads on each run's words, and its step response, at this corner's parameters."""
    from . import model

    parameters = model.collect(folder / "model", header, netlist, jobs=1)
    reads = [window(model.run(parameters, model_words(run), folder / "model" / f"run{run}"), run)
             for run in range(len(RUNS))]
    step, reference = step_words()
    response = step_response(model.run(parameters, step, folder / "model" / "step"),
                             model.run(parameters, reference, folder / "model" / "reference"))
    return reads, response


def report(chain_read, model_read, response):
    difference, codes, chain_errors, model_errors, residual = compare(chain_read, model_read, response)
    order = np.argsort(codes)
    for hold in range(2):
        print(f"* hold {hold} settled-code error, chain / model (LSB): " + " ".join(
            f"{codes[index]}: {chain_errors[hold, index]:+.4f} / {model_errors[hold, index]:+.4f}"
            for index in order))
    print(f"* largest difference between the chain's reads and their fit: {residual:.4f} LSB")
    print(f"diff_lsb = {difference:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=len(RUNS), help="chain runs at once")
    jobs = parser.parse_args().jobs
    folder, header, netlist = signoff_paths("agree")

    # The model's block runs go beside the chain's runs, which take far longer.
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_side = pool.submit(model_reads, folder, header, netlist)
        run_split("agree", RUNS, write_deck, RECORD, jobs)
        try:
            model_read, response = model_side.result()
        except MeasurementError as error:
            sys.exit(f"agree: model: {error}")

    try:
        chain_read = [chain_reads(read_wrdata(chain.split_run_folder(folder, run) / RECORD, chain.SIGNALS), run)
                      for run in range(len(RUNS))]
        report(chain_read, model_read, response)
    except MeasurementError as error:
        sys.exit(f"agree: {error}")


if __name__ == "__main__":
    main()
