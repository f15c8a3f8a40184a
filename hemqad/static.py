"""Command of the static bench: the chain's SFDR through its own static transfer.

Two runs from power-up hold codes 0, 256, 511 and 1023, 767, 512, and each code is read as the
codes bench reads its codes. A cubic through the six levels stands for the chain's static
transfer, and the specification's -1 dBFS tone at bin 21 of 2048 passes through it with its
harmonics unfiltered, because the bow arises at the outputs of the second integrator and the hold,
after the filter's poles. The tone is slow against the filter, so each sample sees the held level
of its code.
"""

import sys
from pathlib import Path

import numpy as np

from . import chain
from .linearity import MeasurementError, endpoint_line, errors_lsb
from .model import RATE, SFDR_DBFS, SFDR_SAMPLES, SFDR_TONE, tone_words
from .spectrum import coherent_cycles, sfdr
from .stair_bench import run_split, write_coded_deck
from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "static.sp"
RECORD = "static.dat"
RUNS = ((0, 256, 511), (1023, 767, 512))
# Words of each code. The first code meets the start-up's settling, which takes 34 us from the
# release of reset at tt, so it is held 50 words as in the codes bench. The others are held 36:
# their last reads still move by about 0.01 LSB a word on the tail of the filter's overshoot,
# which pulls 256 and 767 toward the line, so the bow reads if anything small.
WORDS = (50, 36, 36)


def write_deck(folder, run, header, netlist):
    write_coded_deck(folder, DECK, run, RUNS[run], WORDS, header, netlist)


def cubic_sfdr(codes, levels):
    """SFDR (dB), the spur's bin and the cubic's coefficients, of the -1 dBFS tone's codes passed
    through a cubic fitted to the levels (V) at codes."""
    codes = np.asarray(codes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if codes.shape != levels.shape or codes.size < 5 or np.unique(codes).size != codes.size:
        raise MeasurementError("a cubic needs five distinct codes or more, one level each")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not finite")
    coefficients = np.polyfit(codes, levels, 3)
    words = tone_words(SFDR_TONE, SFDR_SAMPLES, SFDR_DBFS, lead=0)[:SFDR_SAMPLES]
    value, fundamental, spur = sfdr(np.polyval(coefficients, words))
    cycles = coherent_cycles(SFDR_TONE, RATE, SFDR_SAMPLES)
    if fundamental != cycles:
        raise MeasurementError(f"the largest bin is {fundamental}, the tone is in bin {cycles}")
    return value, spur, coefficients


def figures(folder):
    """Codes, levels (V), errors from the endpoint line (LSB), the line, the common mode (V) and the
    SFDR (dB) with its spur's bin, from both runs' records in folder."""
    records, modes = [], []
    for run, codes in enumerate(RUNS):
        data = read_wrdata(chain.split_run_folder(folder, run) / RECORD, chain.SIGNALS)
        records.append((codes, chain.held_means(data, codes, WORDS)))
        modes.append(chain.output_common_mode(data, codes, WORDS))
    codes, means = chain.joined(records)
    levels = means.mean(axis=0)
    line = endpoint_line(codes, levels)
    errors = errors_lsb(codes, levels, line)
    value, spur, _ = cubic_sfdr(codes, levels)
    return codes, levels, errors, line, float(np.mean(modes)), value, spur


def main():
    folder = run_split("static", RUNS, write_deck, RECORD, len(RUNS))
    try:
        codes, levels, errors, line, mode, value, spur = figures(folder)
    except MeasurementError as error:
        sys.exit(f"static: {error}")
    order = np.argsort(codes)
    print("* levels, both holds' mean (mV): " + " ".join(f"{int(codes[i])}: {1e3 * levels[i]:+.3f}" for i in order))
    print("* error from the endpoint line (LSB): " + " ".join(f"{int(codes[i])}: {errors[i]:+.4f}" for i in order))
    print(f"* largest spur in bin {spur} of {SFDR_SAMPLES}")
    print(f"lsb_mv = {1e3 * line[0]:.5f}")
    print(f"bow_lsb = {float(np.max(np.abs(errors))):.4f}")
    print(f"cm_v = {mode:.4f}")
    print(f"sfdr_db = {value:.2f}")


if __name__ == "__main__":
    main()
