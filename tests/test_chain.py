import numpy as np
import pytest
from records import LSB, synthetic

from hemqad import chain, schedule, stimulus
from hemqad.linearity import MeasurementError

CODES = schedule.CODES
SAMPLES = schedule.CODES_SAMPLES


def test_ideal_chain_has_no_error():
    means = chain.held_means(synthetic(CODES, SAMPLES), CODES, SAMPLES)
    error, line = chain.worst_error(CODES, means)
    assert error == pytest.approx(0, abs=1e-9)
    assert line[0] == pytest.approx(LSB)


def test_error_at_511_is_found_with_its_size():
    means = chain.held_means(synthetic(CODES, SAMPLES, errors={511: 0.8}), CODES, SAMPLES)
    error, _ = chain.worst_error(CODES, means)
    assert error == pytest.approx(0.8, rel=1e-3)


def test_a_swapped_second_hold_leaves_no_line():
    means = chain.held_means(synthetic(CODES, SAMPLES, hold_gain=(1.0, -1.0)), CODES, SAMPLES)
    with pytest.raises(MeasurementError, match="flat"):
        chain.worst_error(CODES, means)


def test_a_dead_second_hold_shows_at_the_end_codes():
    means = chain.held_means(synthetic(CODES, SAMPLES, hold_gain=(1.0, 0.0)), CODES, SAMPLES)
    error, _ = chain.worst_error(CODES, means)
    assert error == pytest.approx(1023 / 2, rel=1e-3)


def test_ripple_is_the_hold_difference_in_lsb_in_both_orders():
    for gains in ((1.0, 1.01), (1.01, 1.0)):
        means = chain.held_means(synthetic(CODES, SAMPLES, hold_gain=gains), CODES, SAMPLES)
        _, line = chain.worst_error(CODES, means)
        expected = 0.01 * LSB * 1023 / 2 / line[0]
        assert chain.ripple_lsb(means, line) == pytest.approx(expected, rel=1e-3)


def test_output_common_mode_is_read_where_the_codes_are_read():
    data = synthetic(CODES, SAMPLES)
    assert chain.output_common_mode(data, CODES, SAMPLES) == pytest.approx(0.9)
    # a common mode that moves only between the reads leaves the figure alone
    phase = (data["time"] - schedule.START) % schedule.PERIOD
    between = (phase > 0.3e-6) & (phase < 0.6e-6)   # the reads fall late in each hold
    data["outp"] = data["outp"] + np.where(between, 0.3, 0.0)
    data["outn"] = data["outn"] + np.where(between, 0.3, 0.0)
    assert chain.output_common_mode(data, CODES, SAMPLES) == pytest.approx(0.9)


def test_each_read_falls_in_its_own_hold():
    for hold, (begin, end) in enumerate(schedule.HOLDS):
        times = schedule.read_instants(0, SAMPLES, hold) - schedule.START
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


def test_blocks_of_unequal_length_follow_each_other():
    assert schedule.blocks((5, 7, 9), (4, 2, 3)) == [(5, 0, 4), (7, 4, 2), (9, 6, 3)]
    assert schedule.stop_time((5, 7, 9), (4, 2, 3)) == pytest.approx(
        schedule.START + (9 + schedule.LATENCY + 1) * schedule.PERIOD)
    with pytest.raises(ValueError):
        schedule.blocks((5, 7), (4, 2, 3))


def test_joined_records_keep_their_codes_and_holds():
    first = ((0, 500), np.array([[1.0, 2.0], [1.5, 2.5]]))
    second = ((1023,), np.array([[3.0], [3.5]]))
    codes, means = chain.joined([first, second])
    assert list(codes) == [0, 500, 1023]
    assert means.tolist() == [[1.0, 2.0, 3.0], [1.5, 2.5, 3.5]]


@pytest.mark.parametrize("records", [
    [],
    [((0, 500), np.ones((2, 3)))],
    [((0, 500), np.ones((2, 2))), ((500, 1023), np.ones((2, 2)))],
])
def test_joining_refuses_empty_misshapen_or_repeated_records(records):
    with pytest.raises(MeasurementError):
        chain.joined(records)


@pytest.mark.parametrize("bench", sorted(stimulus.BENCHES))
def test_committed_stimulus_matches_its_generator(bench):
    from pathlib import Path
    committed = Path(__file__).resolve().parents[1] / "benches" / f"{bench}_data.inc"
    assert committed.read_text() == stimulus.text(bench)
