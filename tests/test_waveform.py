import numpy as np
import pytest

from hemqad.linearity import MeasurementError
from hemqad.waveform import mean_power, read_wrdata, sample


def write(path, table):
    np.savetxt(path, table)
    return path


def test_read_wrdata_splits_pairs(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    table = np.column_stack([time, 2 * time, time, -time])
    data = read_wrdata(write(tmp_path / "a.dat", table), ("up", "down"))
    assert data["up"] == pytest.approx(2 * time)
    assert data["down"] == pytest.approx(-time)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "absent.dat", ("a",))


def test_empty_file_is_refused(tmp_path):
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "empty.dat", ("a",))


def test_a_missing_column_is_refused(tmp_path):
    table = np.column_stack([np.arange(3.0), np.arange(3.0), np.arange(3.0)])
    with pytest.raises(MeasurementError, match="columns"):
        read_wrdata(write(tmp_path / "a.dat", table), ("a", "b"))


def test_nan_in_the_record_is_refused(tmp_path):
    (tmp_path / "a.dat").write_text("0 1\n1e-9 nan\n")
    with pytest.raises(MeasurementError, match="NaN"):
        read_wrdata(tmp_path / "a.dat", ("a",))


def test_garbled_line_is_refused(tmp_path):
    (tmp_path / "a.dat").write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        read_wrdata(tmp_path / "a.dat", ("a",))


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 10.0, 30.0])
    assert sample(time, signal, [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(MeasurementError, match="outside"):
        sample(time, signal, [2.5])


def test_mean_power_signs_and_sum():
    time = np.linspace(0, 1, 101)
    volts = np.full_like(time, 1.8)
    # a supply delivering 1 mA reports -1 mA into its + node; a reference sinking 0.1 mA reports +0.1 mA
    power = mean_power(time, [(volts, np.full_like(time, -1e-3)), (0.6 * np.ones_like(time), np.full_like(time, 1e-4))], 0, 1)
    assert power == pytest.approx(1.8e-3 - 0.06e-3)


def test_mean_power_window_must_fit():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        mean_power(time, [(time, time)], 0.5, 2.0)
