import numpy as np
import pytest

from hemqad import core_codes, schedule
from hemqad.linearity import MeasurementError, settled_error_lsb

CODES = schedule.CODES
SAMPLES = schedule.CORE_SAMPLES
LSB = 0.6 / 1024 / 2


def shares(errors=None, stale=0.0):
    """Shared level of each word from its share on, with an error in LSB at some codes."""
    errors = errors or {}
    time = np.arange(0, schedule.core_stop_time(CODES, SAMPLES), 5e-9)
    level = np.full(time.shape, stale)
    for code, first, words in schedule.blocks(CODES, SAMPLES):
        start = schedule.START + (first + schedule.CORE_LATENCY) * schedule.PERIOD
        stop = start + words * schedule.PERIOD
        value = LSB * (2 * code - 1023 + 2 * errors.get(code, 0.0))
        level[(time >= start) & (time < stop)] = value
    return {"time": time, "sharep": 0.9 + level / 2, "sharen": 0.9 - level / 2}


def test_ideal_shares_lie_on_the_line():
    means = core_codes.shared_means(shares(), CODES, SAMPLES)
    assert means == pytest.approx([LSB * (2 * code - 1023) for code in CODES])
    assert settled_error_lsb(CODES, means) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("code", [511, 512])
def test_an_error_at_one_code_is_found_with_its_size(code):
    means = core_codes.shared_means(shares({code: 0.7}), CODES, SAMPLES)
    assert settled_error_lsb(CODES, means) == pytest.approx(0.7, rel=1e-6)


def test_reads_fall_late_in_q1_of_the_last_words():
    instants = schedule.core_read_instants(SAMPLES, SAMPLES)
    periods, offsets = np.divmod(instants - schedule.START, schedule.PERIOD)
    assert list(periods) == list(range(2 * SAMPLES - schedule.CORE_AVERAGED + schedule.CORE_LATENCY,
                                       2 * SAMPLES + schedule.CORE_LATENCY))
    assert np.all((offsets > 0.4e-6) & (offsets < 0.5e-6))


def test_skewed_bits_change_in_the_middle_of_their_quarter():
    lines = schedule.skewed_stimulus((0, 1023), 3)
    for bit in (0, 3, 9):
        points = lines[2 * bit].split("pwl(")[1].rstrip(")").split()
        change = float(points[2])
        assert change == pytest.approx(
            schedule.START + 3 * schedule.PERIOD + (bit + 0.5) * schedule.PERIOD / 4, abs=1e-15)
        assert lines[2 * bit + 1] == f"rs{bit} ssrc{bit} s{bit} 50"


def test_a_short_record_is_refused():
    data = shares()
    keep = data["time"] < 30e-6
    short = {name: values[keep] for name, values in data.items()}
    with pytest.raises(MeasurementError):
        core_codes.shared_means(short, CODES, SAMPLES)


def test_a_missing_record_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasurementError):
        core_codes.main()
