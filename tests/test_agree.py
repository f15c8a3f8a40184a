import re

import numpy as np
import pytest

from hemqad import agree, schedule
from hemqad.linearity import MeasurementError

LSB = 1.2 / 1024

# the plan's biquad at 2 MHz, one filter sample per hold
NUMERATOR = 0.023242
POLES = (1.73031, -0.753557)


def filter_reads(words, start=(0.0, 0.0), gain=1.0, code_error=None):
    """Reads (periods, 2) of an ideal array into the plan's H(z): each word enters twice, one
    filter sample per hold, and word n is read in period n + LATENCY.

    code_error maps a code to an error in LSB that the array adds to it.
    """
    code_error = code_error or {}
    level = [gain * 0.6 * (2 * word - 1023) / 1024 + code_error.get(int(word), 0.0) * LSB for word in words]
    inputs = np.repeat(level, 2)
    previous, older = start
    output = np.empty(inputs.size)
    for index, value in enumerate(inputs):
        current = NUMERATOR * value + POLES[0] * previous + POLES[1] * older
        output[index] = current
        previous, older = current, previous
    output = output / (NUMERATOR / (1 - sum(POLES)))
    reads = np.zeros((len(words) + schedule.LATENCY, 2))
    reads[schedule.LATENCY:] = output.reshape(-1, 2)
    return reads


def model_set(**settings):
    """The stand-in model's reads in each run's window and its step response."""
    def run(words):
        return filter_reads(words, **settings)[:len(words)]

    reads = [agree.window(run(agree.model_words(index)), index) for index in range(len(agree.RUNS))]
    step, reference = agree.step_words()
    return reads, agree.step_response(run(step), run(reference))


def chain_reads(**settings):
    reads = []
    for index in range(len(agree.RUNS)):
        words = agree.model_words(index)
        reads.append(agree.window(filter_reads(words, **settings)[:len(words)], index))
    return reads


# schedule

def test_runs_hold_the_codes_of_the_codes_bench():
    assert sorted(code for codes in agree.RUNS for code in codes) == sorted(schedule.CODES)


def test_model_words_follow_the_chain_bench():
    words = agree.model_words(1)
    assert len(words) == agree.PREFIX + sum(agree.WORDS[1]) + schedule.LATENCY + 1
    assert set(words[:agree.RELEASE]) == {0}
    assert words[agree.PREFIX - 1] == 1023
    assert list(words[agree.PREFIX:agree.PREFIX + 34]) == [1023] * 34
    assert list(words[agree.PREFIX + 34:agree.PREFIX + 68]) == [512] * 34
    assert set(agree.model_words(0)[:agree.PREFIX + 30]) == {0}


def test_free_responses_start_before_the_first_read_by_the_filter_input():
    # a word shares onto the filter three periods after its load and leaves it a period later
    for at in agree.FREE_AT:
        assert at + 4 <= agree.PREFIX


def test_runs_are_short():
    for run in range(len(agree.RUNS)):
        assert agree.stop_time(run) <= 85e-6


def test_deck_stops_where_the_schedule_does(tmp_path):
    agree.write_deck(tmp_path, 1, tmp_path / "header.spice", tmp_path / "cells.spice")
    deck = (tmp_path / "run.sp").read_text()
    stop = re.search(r"(?m)^\.param stop_time=(\S+)$", deck)
    assert stop and float(stop[1]) == pytest.approx(agree.stop_time(1))
    assert "$ROOT" not in deck and ".subckt hemqad" in deck
    # 1023 from the start, 512 (bit 9 stays, bits 0 to 8 fall) 34 words later
    bit0 = re.search(r"(?m)^vd0 dsrc0 0 pwl\((.*)\)$", deck)[1].split()
    assert float(bit0[-2]) == pytest.approx(schedule.START + 34 * schedule.PERIOD - schedule.PERIOD / 2 + 1e-9)


# step response

def test_step_response_rises_from_0_to_1_after_the_latency():
    _, response = model_set()
    assert np.all(np.abs(response[:schedule.LATENCY - 1]) < 1e-12)
    assert response[-1] == pytest.approx([1, 1], abs=1e-6)
    assert np.max(response) > 1.0   # the Bessel overshoots a little


def test_a_step_that_does_not_settle_fails():
    step, reference = agree.step_words()
    reads = filter_reads(step)[:len(step)]
    reads[-5:] += 0.01
    with pytest.raises(MeasurementError):
        agree.step_response(reads, filter_reads(reference)[:len(step)])


def test_an_output_that_moves_before_the_latency_fails():
    step, reference = agree.step_words()
    reads = filter_reads(step)[:len(step)]
    reads[agree.STEP_AT] += 0.01
    with pytest.raises(MeasurementError):
        agree.step_response(reads, filter_reads(reference)[:len(step)])


# settled levels

def test_settled_levels_of_unsettled_runs_are_the_true_ones():
    _, response = model_set()
    codes, levels, residual = agree.joined_levels(chain_reads(start=(-0.31, -0.27)), response)
    expected = [0.6 * (2 * code - 1023) / 1024 for code in codes]
    assert levels == pytest.approx(np.array([expected, expected]), abs=1e-3 * LSB)
    assert residual < 1e-3 * LSB


def test_a_gain_difference_is_no_settled_code_error():
    model_read, response = model_set()
    difference, *_ = agree.compare(chain_reads(gain=1.01, start=(0.1, 0.2)), model_read, response)
    assert difference < 1e-3


# difference of settled-code error

@pytest.mark.parametrize("error", [0.3, -0.3, 0.6])
def test_a_code_error_of_the_chain_alone_is_found(error):
    model_read, response = model_set()
    difference, codes, chain_errors, model_errors, _ = agree.compare(
        chain_reads(start=(-0.2, -0.1), code_error={512: error}), model_read, response)
    assert difference == pytest.approx(abs(error), rel=0.01)
    worst = int(np.argmax(np.abs(chain_errors - model_errors).max(axis=0)))
    assert codes[worst] == 512
    assert np.sign(chain_errors[0, worst] - model_errors[0, worst]) == np.sign(error)


def test_an_equal_code_error_in_both_is_no_difference():
    model_read, response = model_set(code_error={511: 0.4})
    difference, _, chain_errors, _, _ = agree.compare(chain_reads(code_error={511: 0.4}), model_read, response)
    assert difference < 1e-3
    assert np.max(np.abs(chain_errors)) == pytest.approx(0.4, rel=0.01)


def test_the_worse_of_two_codes_is_taken_in_either_order():
    model_read, response = model_set()
    for errors in ({511: 0.2, 512: -0.45}, {511: -0.45, 512: 0.2}):
        difference, *_ = agree.compare(chain_reads(code_error=errors), model_read, response)
        assert difference == pytest.approx(0.45, rel=0.01)


def test_a_slower_chain_leaves_a_residual():
    model_read, response = model_set()
    slow = chain_reads()
    for reads in slow:
        reads[1:] = 0.7 * reads[1:] + 0.3 * reads[:-1]
    *_, residual = agree.compare(slow, model_read, response)
    assert residual > 5


# input

def test_short_model_reads_fail():
    with pytest.raises(MeasurementError):
        agree.window(np.zeros((agree.PREFIX + 3, 2)), 0)


def test_reads_of_the_wrong_shape_fail():
    model_read, response = model_set()
    with pytest.raises(MeasurementError):
        agree.settled_levels(model_read[0][:-1], response, 0)
    with pytest.raises(MeasurementError):
        agree.settled_levels(model_read[0].T, response, 0)


def test_nan_in_the_chain_reads_fails():
    model_read, response = model_set()
    chain = [reads.copy() for reads in model_read]
    chain[1][5, 1] = np.nan
    with pytest.raises(MeasurementError):
        agree.compare(chain, model_read, response)
