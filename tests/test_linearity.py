import numpy as np
import pytest

from hemqad.linearity import MeasurementError, endpoint_line, errors_lsb, inl_dnl, settled_error_lsb


def test_endpoint_line_of_an_offset_gain_transfer():
    codes = np.array([0, 511, 512, 1023])
    values = 0.1 + 2e-3 * codes
    lsb, offset = endpoint_line(codes, values)
    assert lsb == pytest.approx(2e-3)
    assert offset == pytest.approx(0.1)


def test_endpoint_line_takes_the_extreme_codes_in_any_order():
    codes = np.array([1023, 512, 0, 511])
    values = -0.3 + 1e-3 * codes
    assert endpoint_line(codes, values) == pytest.approx((1e-3, -0.3))


def test_negative_slope_counts_errors_in_its_own_lsb():
    codes = np.array([0, 511, 512, 1023])
    values = 1.0 - 1e-3 * codes
    values[1] -= 0.5e-3
    errors = errors_lsb(codes, values)
    assert errors[1] == pytest.approx(0.5)
    assert errors[2] == pytest.approx(0.0, abs=1e-12)


def test_settled_error_is_the_larger_magnitude_in_both_orders():
    codes = np.array([0, 511, 512, 1023])
    ideal = 1e-3 * codes
    for small, large in ((0.2, -0.7), (-0.7, 0.2)):
        values = ideal.copy()
        values[1] += small * 1e-3
        values[2] += large * 1e-3
        assert settled_error_lsb(codes, values) == pytest.approx(0.7)


def test_a_factor_of_two_in_the_error_shows():
    codes = np.array([0, 511, 1023])
    values = 1e-3 * codes
    values[1] += 2e-3
    assert settled_error_lsb(codes, values) == pytest.approx(2.0)


def test_inl_and_dnl_of_a_known_bow():
    codes = np.arange(8)
    values = codes + np.array([0, 0.25, 0.5, 0.5, 0.5, 0.5, 0.25, 0])
    inl, dnl = inl_dnl(values)
    assert inl == pytest.approx([0, 0.25, 0.5, 0.5, 0.5, 0.5, 0.25, 0])
    assert dnl == pytest.approx([0.25, 0.25, 0, 0, 0, -0.25, -0.25])


def test_a_missing_code_gives_dnl_of_minus_one():
    values = np.array([0.0, 1.0, 2.0, 2.0, 4.0, 5.0, 6.0, 7.0])
    _, dnl = inl_dnl(values)
    assert dnl[2] == pytest.approx(-1.0)


@pytest.mark.parametrize("values", [[0.0, np.nan, 2.0], [0.0, 1.0, np.inf]])
def test_nan_or_infinity_is_refused(values):
    with pytest.raises(MeasurementError, match="NaN"):
        settled_error_lsb([0, 1, 2], values)


def test_empty_or_unequal_input_is_refused():
    with pytest.raises(MeasurementError):
        settled_error_lsb([], [])
    with pytest.raises(MeasurementError):
        settled_error_lsb([0, 1, 2], [0.0, 1.0])


def test_a_flat_line_has_no_lsb():
    with pytest.raises(MeasurementError, match="flat"):
        settled_error_lsb([0, 511, 1023], [0.5, 0.5, 0.5])


# full transfers and the worst over draws

from hemqad.linearity import transfer_lsb, worst  # noqa: E402


def test_ramp_with_one_planted_step_error():
    lsb = 1.17e-3
    values = -0.6 + lsb * np.arange(1024)
    values[300:] += 0.5 * lsb
    values[-1] -= 0.5 * lsb
    inl, dnl = transfer_lsb(values)
    # endpoint line is unchanged, codes 300 to 1022 sit half an LSB high
    assert inl == pytest.approx(0.5, abs=1e-9)
    assert dnl == pytest.approx(0.5, abs=1e-9)


def test_bow_of_known_height():
    codes = np.arange(1024)
    x = codes / 1023
    values = 2e-3 * codes + 2e-3 * 0.8 * 4 * x * (1 - x)
    inl, dnl = transfer_lsb(values)
    assert inl == pytest.approx(0.8, abs=1e-3)
    assert dnl == pytest.approx(0.8 * 4 / 1023, rel=1e-2)


def test_falling_transfer_counts_in_its_own_lsb():
    values = 1.0 - 1e-3 * np.arange(1024)
    values[512] += 0.3e-3
    inl, _ = transfer_lsb(values)
    assert inl == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("values", [np.arange(1000.0), np.append(np.arange(1023.0), np.nan),
                                    np.zeros(1024), np.arange(2048.0).reshape(2, 1024)])
def test_garbled_transfer_fails(values):
    with pytest.raises(MeasurementError):
        transfer_lsb(values)


@pytest.mark.parametrize("figures", [[0.2, 0.7], [0.7, 0.2]])
def test_worst_is_the_largest_in_either_order(figures):
    index, value = worst(figures)
    assert value == 0.7
    assert figures[index] == 0.7


@pytest.mark.parametrize("figures", [[78.0, 71.5], [71.5, 78.0]])
def test_worst_sfdr_is_the_lowest_in_either_order(figures):
    index, value = worst(figures, lowest=True)
    assert value == 71.5
    assert figures[index] == 71.5


@pytest.mark.parametrize("figures", [[], [0.1, float("nan")], [[0.1, 0.2]]])
def test_worst_of_garbled_figures_fails(figures):
    with pytest.raises(MeasurementError):
        worst(figures)
