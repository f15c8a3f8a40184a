"""Timing of the chain benches: which word is applied when, and when the output is read."""

import numpy as np

PERIOD = 1e-6
RAMP = 5e-6            # supply and references rise from 0 V over this
START = 10e-6          # first word after the supply ramp and reset
LATENCY = 4            # periods from a word's load to its held output
# The hold buffer's two pairs drive the output from the start of q1 and of q3 of each period.
HOLDS = ((0.25e-6, 0.75e-6), (0.75e-6, 1.25e-6))
READS = tuple(end - 50e-9 for _, end in HOLDS)   # late in each hold, from the period's clk1 edge
AVERAGED = 10          # last samples of each code that are averaged

# 1023 comes first and sits on d while reset is held, so the release of reset makes a
# full-scale step from the reset code 0.
CODES = (1023, 0, 511, 512)
CODES_SAMPLES = 50

# The core's own bench: c9 of word n shares onto the filter's input in q1 of period n + 3, and
# the shared level is read late in that quarter. The core keeps no state from word to word, so
# a few words of each code are enough.
CORE_LATENCY = 3
CORE_READ = 0.5e-6 - 30e-9
CORE_SAMPLES = 8
CORE_AVERAGED = 4

# The stair is four runs of four codes, each from power-up. The first code of a run steps from
# code 0 by up to 818 codes, and the filter's overshoot decays with a 3.5 us time constant,
# so that code is held eight words longer.
STAIR = tuple(int(round(code)) for code in np.linspace(0, 1023, 16))
STAIR_RUNS = tuple(STAIR[index:index + 4] for index in range(0, len(STAIR), 4))
STAIR_SAMPLES = 32
STAIR_FIRST_SAMPLES = 40


def stair_samples(codes):
    return (STAIR_FIRST_SAMPLES,) + (STAIR_SAMPLES,) * (len(codes) - 1)


def lengths(codes, samples):
    """Words of each block: one count for every code, or a count for each."""
    if np.ndim(samples) == 0:
        return (int(samples),) * len(codes)
    if len(samples) != len(codes):
        raise ValueError(f"{len(codes)} codes but {len(samples)} block lengths")
    return tuple(int(count) for count in samples)


def blocks(codes, samples):
    """(code, first period, words) for each block of a bench."""
    counts = lengths(codes, samples)
    firsts = np.concatenate(([0], np.cumsum(counts)[:-1]))
    return [(code, int(first), count) for code, first, count in zip(codes, firsts, counts)]


def words(codes, samples):
    return sum(lengths(codes, samples))


def stop_time(codes, samples):
    """End of the transient: the last block's last read, plus a margin."""
    return START + (words(codes, samples) + LATENCY + 1) * PERIOD


def read_instants(first, samples, hold):
    """Instants of the last AVERAGED reads of a block in one of the two holds."""
    periods = first + np.arange(samples - AVERAGED, samples) + LATENCY
    return START + periods * PERIOD + READS[hold]


def core_read_instants(first, samples):
    """Instants of the last CORE_AVERAGED share reads of a block in the core's bench."""
    periods = first + np.arange(samples - CORE_AVERAGED, samples) + CORE_LATENCY
    return START + periods * PERIOD + CORE_READ


def core_stop_time(codes, samples):
    return START + (words(codes, samples) + CORE_LATENCY + 1) * PERIOD


def data_pwl(codes, samples, bit, vhigh="{vdd}", edge=1e-9, offset=-PERIOD / 2):
    """PWL points of data bit `bit`: each word is set `offset` from the clk1 edge that loads it,
    by default half a period before it. A bit set in the first word rises with the supply."""
    points = []
    level = None
    for code, first, _ in blocks(codes, samples):
        new = (code >> bit) & 1
        if new == level:
            continue
        change = START + first * PERIOD + offset
        text = vhigh if new else "0"
        if level is None:
            points.append(f"0 0 {RAMP:.9g} {text}" if new else "0 0")
        else:
            old = vhigh if level else "0"
            points.append(f"{change:.9g} {old} {change + edge:.9g} {text}")
        level = new
    return " ".join(points)


def stimulus(codes, samples):
    """SPICE lines that drive d0 to d9 through 50 Ohm."""
    lines = []
    for bit in range(10):
        lines.append(f"vd{bit} dsrc{bit} 0 pwl({data_pwl(codes, samples, bit)})")
        lines.append(f"rd{bit} dsrc{bit} d{bit} 50")
    return lines


def skewed_stimulus(codes, samples):
    """SPICE lines that drive s0 to s9 through 50 Ohm as the sequencer skews them.

    Bit k of word n changes in the middle of quarter 4n + k, so it is stable over quarters
    4n + k + 1 and 4n + k + 2, as the sequencer holds it. ck precharges in the second.
    """
    lines = []
    for bit in range(10):
        offset = (bit + 0.5) * PERIOD / 4
        lines.append(f"vs{bit} ssrc{bit} 0 pwl({data_pwl(codes, samples, bit, offset=offset)})")
        lines.append(f"rs{bit} ssrc{bit} s{bit} 50")
    return lines
