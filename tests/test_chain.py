import numpy as np
import pytest

from hemqad import chain, schedule, stimulus
from hemqad.linearity import MeasurementError

CODES = schedule.CODES
LSB = 0.6 / 1024


def synthetic(hold_gain=(1.0, 1.0), error_511=0.0):
    """A record whose held output follows the ideal transfer; the second hold can have its own gain."""
    codes, samples = CODES, schedule.CODES_SAMPLES
    time = np.arange(0, schedule.stop_time(codes, samples), 5e-9)
    word = np.zeros_like(time)
    for code, first in schedule.blocks(codes, samples):
        begin = schedule.START + (first + schedule.LATENCY) * schedule.PERIOD + schedule.HOLDS[0][0]
        word[time >= begin] = code
    ideal = LSB * (2 * word - 1023) / 2 + np.where(word == 511, error_511 * LSB, 0)
    phase = (time - schedule.START) % schedule.PERIOD
    first_hold = (phase >= schedule.HOLDS[0][0]) & (phase < schedule.HOLDS[0][1])
    gain = np.where(first_hold, hold_gain[0], hold_gain[1])
    differential = ideal * gain
    data = {name: np.zeros_like(time) for name in chain.SIGNALS}
    data.update(time=time, outp=0.9 + differential / 2, outn=0.9 - differential / 2)
    return data


def test_ideal_chain_has_no_error():
    means = chain.held_means(synthetic(), CODES, schedule.CODES_SAMPLES)
    error, line = chain.worst_error(CODES, means)
    assert error == pytest.approx(0, abs=1e-9)
    assert line[0] == pytest.approx(LSB)


def test_error_at_511_is_found_with_its_size():
    means = chain.held_means(synthetic(error_511=0.8), CODES, schedule.CODES_SAMPLES)
    error, _ = chain.worst_error(CODES, means)
    assert error == pytest.approx(0.8, rel=1e-3)


def test_a_swapped_second_hold_leaves_no_line():
    means = chain.held_means(synthetic(hold_gain=(1.0, -1.0)), CODES, schedule.CODES_SAMPLES)
    with pytest.raises(MeasurementError, match="flat"):
        chain.worst_error(CODES, means)


def test_a_dead_second_hold_shows_at_the_end_codes():
    means = chain.held_means(synthetic(hold_gain=(1.0, 0.0)), CODES, schedule.CODES_SAMPLES)
    error, _ = chain.worst_error(CODES, means)
    assert error == pytest.approx(1023 / 2, rel=1e-3)


def test_ripple_is_the_hold_difference_in_lsb_in_both_orders():
    for gains in ((1.0, 1.01), (1.01, 1.0)):
        means = chain.held_means(synthetic(hold_gain=gains), CODES, schedule.CODES_SAMPLES)
        _, line = chain.worst_error(CODES, means)
        expected = 0.01 * LSB * 1023 / 2 / line[0]
        assert chain.ripple_lsb(means, line) == pytest.approx(expected, rel=1e-3)


def test_each_read_falls_in_its_own_hold():
    for hold, (begin, end) in enumerate(schedule.HOLDS):
        times = schedule.read_instants(0, schedule.CODES_SAMPLES, hold) - schedule.START
        offsets = times - np.floor(times / schedule.PERIOD) * schedule.PERIOD
        offsets = np.where(offsets < begin, offsets + schedule.PERIOD, offsets)
        assert np.all((offsets > begin) & (offsets < end))
    assert schedule.HOLDS[0] != schedule.HOLDS[1]


def test_data_pwl_follows_the_codes():
    points = schedule.data_pwl((0, 3, 2), 5, bit=0, vhigh="1").split()
    values = [float(value) for value in points[1::2]]
    times = [float(value) for value in points[0::2]]
    assert values == [0, 0, 1, 1, 0]
    assert times[1] == pytest.approx(schedule.START + 5 * schedule.PERIOD - schedule.PERIOD / 2)


@pytest.mark.parametrize("bench", sorted(stimulus.BENCHES))
def test_committed_stimulus_matches_its_generator(bench):
    from pathlib import Path
    committed = Path(__file__).resolve().parents[1] / "benches" / f"{bench}_data.inc"
    assert committed.read_text() == stimulus.text(bench)
