import re

import numpy as np
import pytest
from records import LSB, synthetic, write_wrdata

from hemqad import agree, chain, schedule
from hemqad.linearity import MeasurementError

# codes that the model's share-charge fit and the codes bench hold
FITTED = {0, 511, 512, 1023}


def ideal_level(code):
    return LSB * (2 * code - 1023) / 2


def write_chain(folder, skip=(), **settings):
    """Both runs' records; settings maps a run to the synthetic() keywords of that run."""
    for run, codes in enumerate(agree.RUNS):
        if run in skip:
            continue
        (folder / f"run{run}").mkdir(parents=True, exist_ok=True)
        data = synthetic(codes, agree.WORDS, step=10e-9, **settings.get(f"run{run}", {}))
        write_wrdata(folder / f"run{run}" / agree.RECORD, data)


def model_set(errors=None, gain=1.0):
    """The model's (codes, means) of each run: ideal levels with errors in LSB."""
    errors = errors or {}
    means = []
    for codes in agree.RUNS:
        levels = [gain * ideal_level(code) + errors.get(code, 0.0) * LSB for code in codes]
        means.append((codes, np.array([levels, levels])))
    return means


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# schedule

def test_runs_hold_a_code_in_each_quarter_that_no_fit_fixes():
    codes = [code for run in agree.RUNS for code in run]
    assert {0, 1023} <= set(codes)
    for quarter in range(4):
        inside = [code for code in codes if 256 * quarter <= code < 256 * (quarter + 1)]
        assert set(inside) - FITTED, f"no free code in quarter {quarter}"
    assert agree.RUNS[0][0] == 0 and agree.RUNS[1][0] == 1023


def test_codes_are_held_as_the_codes_bench_holds_them():
    assert agree.WORDS == 50 and schedule.AVERAGED == 10


def test_model_words_follow_the_chain_bench():
    words = agree.model_words(1)
    assert len(words) == agree.PREFIX + 150 + schedule.LATENCY + 1
    assert set(words[:agree.RELEASE]) == {0}
    assert words[agree.PREFIX - 1] == 1023
    assert list(words[agree.PREFIX:agree.PREFIX + 50]) == [1023] * 50
    assert list(words[agree.PREFIX + 50:agree.PREFIX + 100]) == [896] * 50
    assert list(words[agree.PREFIX + 100:]) == [767] * (50 + schedule.LATENCY + 1)
    assert set(agree.model_words(0)[:agree.PREFIX + 50]) == {0}


def test_runs_stop_after_the_last_read():
    for run in range(len(agree.RUNS)):
        assert agree.stop_time(run) == pytest.approx(schedule.START + (150 + schedule.LATENCY + 1) * schedule.PERIOD)


def test_deck_stops_where_the_schedule_does(tmp_path):
    agree.write_deck(tmp_path, 1, tmp_path / "header.spice", tmp_path / "cells.spice")
    deck = (tmp_path / "run.sp").read_text()
    stop = re.search(r"(?m)^\.param stop_time=(\S+)$", deck)
    assert stop and float(stop[1]) == pytest.approx(agree.stop_time(1))
    assert "$ROOT" not in deck and ".subckt hemqad" in deck
    assert re.search(r"(?m)^rusage all$", deck)
    # 1023 from the start, 896 (bits 0 to 6 fall) 50 words later, 767 (bit 8 falls, 0 to 6 rise) 50 after that
    bit0 = re.search(r"(?m)^vd0 dsrc0 0 pwl\((.*)\)$", deck)[1].split()
    assert float(bit0[4]) == pytest.approx(schedule.START + 50 * schedule.PERIOD - schedule.PERIOD / 2)
    assert float(bit0[-2]) == pytest.approx(schedule.START + 100 * schedule.PERIOD - schedule.PERIOD / 2 + 1e-9)


# model reads

def test_model_means_take_the_last_ten_reads_of_each_code():
    reads = np.full((150, 2), 5.0)
    for index, code in enumerate(agree.RUNS[0]):
        reads[50 * index + 40:50 * index + 50] = [ideal_level(code), -ideal_level(code)]
        reads[50 * index + 39] = 9.0
    means = agree.model_means(reads, 0)
    assert means == pytest.approx(np.array([[ideal_level(code) for code in agree.RUNS[0]],
                                            [-ideal_level(code) for code in agree.RUNS[0]]]))


def test_the_window_starts_at_the_first_word_plus_the_latency():
    reads = np.arange(2 * 200, dtype=float).reshape(200, 2)
    window = agree.window(reads, 1)
    assert window.shape == (150, 2)
    assert window[0, 0] == reads[agree.PREFIX + schedule.LATENCY, 0]


def test_short_or_broken_model_reads_fail():
    with pytest.raises(MeasurementError):
        agree.window(np.zeros((agree.PREFIX + 3, 2)), 0)
    with pytest.raises(MeasurementError):
        agree.model_means(np.zeros((149, 2)), 0)
    reads = np.zeros((150, 2))
    reads[10, 1] = np.nan
    with pytest.raises(MeasurementError):
        agree.model_means(reads, 0)


# difference of settled-code error

def test_ideal_chain_and_model_agree(tmp_path):
    write_chain(tmp_path)
    difference, chain_error, codes, chain_errors, _ = agree.compare(agree.chain_side(tmp_path), model_set())
    assert sorted(codes) == [0, 128, 256, 767, 896, 1023]
    assert difference < 1e-3 and chain_error < 1e-3
    assert chain_errors.shape == (2, 6)


@pytest.mark.parametrize("code, error", [(256, 0.3), (128, -0.3), (896, 0.6)])
def test_a_code_error_of_the_chain_alone_is_found(tmp_path, code, error):
    run = 0 if code < 512 else 1
    write_chain(tmp_path, **{f"run{run}": {"errors": {code: error}}})
    difference, chain_error, codes, chain_errors, model_errors = agree.compare(agree.chain_side(tmp_path), model_set())
    assert difference == pytest.approx(abs(error), rel=0.01)
    assert chain_error == pytest.approx(abs(error), rel=0.01)
    worst = int(np.argmax(np.abs(chain_errors - model_errors).max(axis=0)))
    assert codes[worst] == code
    assert np.sign(chain_errors[0, worst] - model_errors[0, worst]) == np.sign(error)


def test_a_code_error_of_the_model_alone_is_found(tmp_path):
    write_chain(tmp_path)
    difference, chain_error, *_ = agree.compare(agree.chain_side(tmp_path), model_set({767: -0.4}))
    assert difference == pytest.approx(0.4, rel=0.01)
    assert chain_error < 1e-3


def test_an_equal_code_error_in_both_is_no_difference(tmp_path):
    write_chain(tmp_path, run1={"errors": {767: 0.4}})
    difference, chain_error, *_ = agree.compare(agree.chain_side(tmp_path), model_set({767: 0.4}))
    assert difference < 1e-3
    assert chain_error == pytest.approx(0.4, rel=0.01)


def test_a_gain_difference_is_no_settled_code_error(tmp_path):
    write_chain(tmp_path)
    difference, *_ = agree.compare(agree.chain_side(tmp_path), model_set(gain=1.01))
    assert difference < 1e-3


@pytest.mark.parametrize("errors, worst", [({128: 0.2, 896: -0.45}, 0.45), ({128: -0.45, 896: 0.2}, 0.45)])
def test_the_worse_of_two_codes_is_taken_in_either_order(tmp_path, errors, worst):
    write_chain(tmp_path, run0={"errors": {128: errors[128]}}, run1={"errors": {896: errors[896]}})
    difference, chain_error, *_ = agree.compare(agree.chain_side(tmp_path), model_set())
    assert difference == pytest.approx(worst, rel=0.01)
    assert chain_error == pytest.approx(worst, rel=0.01)


def test_an_end_code_off_its_place_tilts_the_line(tmp_path):
    # 1023 read 2 LSB high makes the line steeper, so 767 reads about 1.5 LSB low
    write_chain(tmp_path, run1={"errors": {1023: 2.0}})
    _, chain_error, codes, chain_errors, _ = agree.compare(agree.chain_side(tmp_path), model_set())
    errors = dict(zip(codes, chain_errors[0]))
    assert errors[767] == pytest.approx(-2.0 * 767 / 1023, rel=5e-3)
    assert errors[128] == pytest.approx(-2.0 * 128 / 1023, rel=5e-3)
    assert chain_error == pytest.approx(2.0 * 896 / 1023, rel=5e-3)


def test_a_hold_that_differs_shows_in_the_chain_error(tmp_path):
    write_chain(tmp_path, run0={"hold_gain": (1.0, 1.002)}, run1={"hold_gain": (1.0, 1.002)})
    _, chain_error, *_ = agree.compare(agree.chain_side(tmp_path), model_set())
    # the second hold of 1023 reads 0.001 of 511.5 LSB high against the line through both holds
    assert chain_error == pytest.approx(0.001 * 511.5, rel=0.02)


def test_the_report_prints_both_figures(tmp_path, capsys):
    write_chain(tmp_path, run0={"errors": {256: -0.25}})
    agree.report(agree.chain_side(tmp_path), model_set({896: 0.1}))
    printed = capsys.readouterr().out
    assert figures(printed)["diff_lsb"] == pytest.approx(0.25, rel=0.01)
    assert figures(printed)["chain_err_lsb"] == pytest.approx(0.25, rel=0.01)
    assert re.search(r"256: -0\.25\d\d / \+0\.0000", printed)


# input

def test_a_missing_run_fails(tmp_path):
    write_chain(tmp_path, skip=(1,))
    with pytest.raises(MeasurementError, match="run1"):
        agree.chain_side(tmp_path)


def cut_short(lines):
    return lines[: len(lines) // 2] + [""]


def garbled(lines):
    return lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]


@pytest.mark.parametrize("run, change, message", [(0, cut_short, "outside the record"), (1, garbled, "unreadable")])
def test_a_broken_record_fails(tmp_path, run, change, message):
    write_chain(tmp_path)
    path = tmp_path / f"run{run}" / agree.RECORD
    path.write_text("\n".join(change(path.read_text().split("\n"))))
    with pytest.raises(MeasurementError, match=message):
        agree.chain_side(tmp_path)


def test_the_model_must_hold_the_same_codes(tmp_path):
    write_chain(tmp_path)
    other = model_set()
    other[1] = ((1023, 896, 768), other[1][1])
    with pytest.raises(MeasurementError):
        agree.compare(agree.chain_side(tmp_path), other)


# simulator work

RUSAGE = """Total iterations = 1131
Transient iterations = 1128
Transient timepoints = 565
Accepted timepoints = 560
Rejected timepoints = 5
"""


def test_run_counts_read_rusage():
    assert agree.run_counts("noise\n" + RUSAGE) == {
        "Accepted timepoints": 560, "Rejected timepoints": 5, "Transient iterations": 1128}
    for broken in (RUSAGE.replace("Accepted timepoints = 560\n", ""), RUSAGE + RUSAGE,
                   RUSAGE.replace("= 5\n", "= x\n")):
        with pytest.raises(MeasurementError):
            agree.run_counts(broken)
