import numpy as np
import pytest
from records import LSB, synthetic, write_wrdata

from hemqad import static
from hemqad.linearity import MeasurementError

CODES = np.array([0, 256, 511, 512, 767, 1023])


def levels(errors=(0, 0, 0, 0, 0, 0)):
    return LSB * (CODES - 511.5 + np.asarray(errors, dtype=float))


def test_a_straight_transfer_leaves_the_quantisation_alone():
    value, _, coefficients = static.cubic_sfdr(CODES, levels())
    assert 79 < value < 80
    assert coefficients[0] == pytest.approx(0, abs=1e-15) and coefficients[2] == pytest.approx(LSB)


def test_a_bow_of_half_an_lsb_costs_the_third_harmonic():
    # -0.28 and +0.47 LSB at 256 and 767, +0.10 and +0.09 at 511 and 512
    value, spur, _ = static.cubic_sfdr(CODES, levels((0, -0.28, 0.10, 0.09, 0.47, 0)))
    assert 67 < value < 68
    assert spur == 63


def test_too_few_or_repeated_codes_or_a_bad_level_fail():
    for codes, values in ((CODES[:4], levels()[:4]), (np.array([0, 0, 511, 512, 767, 1023]), levels()),
                          (CODES, levels()[:5]), (CODES, np.where(CODES == 511, np.nan, levels()))):
        with pytest.raises(MeasurementError):
            static.cubic_sfdr(codes, values)


def test_figures_from_both_runs(tmp_path):
    errors = {256: -0.28, 511: 0.10, 512: 0.09, 767: 0.47}
    for run, codes in enumerate(static.RUNS):
        (tmp_path / f"run{run}").mkdir()
        write_wrdata(tmp_path / f"run{run}" / static.RECORD, synthetic(codes, static.WORDS, errors=errors, step=10e-9))
    codes, found, bow, line, mode, value, spur = static.figures(tmp_path)
    assert sorted(codes) == sorted(CODES)
    assert dict(zip(codes, bow))[767] == pytest.approx(0.47, abs=1e-3)
    assert line[0] == pytest.approx(LSB, rel=1e-3)
    assert mode == pytest.approx(0.9, abs=1e-9)
    assert 67 < value < 68 and spur == 63


def test_a_missing_run_fails(tmp_path):
    (tmp_path / "run0").mkdir()
    write_wrdata(tmp_path / "run0" / static.RECORD, synthetic(static.RUNS[0], static.WORDS, step=10e-9))
    with pytest.raises((MeasurementError, OSError)):
        static.figures(tmp_path)
