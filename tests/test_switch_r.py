import numpy as np
import pytest

from hemqad import switch_r
from hemqad.linearity import MeasurementError

VOLTS = np.round(np.arange(0.45, 1.2 + 1e-9, 0.01), 6)


def sweep_file(path, ohms=None, volts=VOLTS, header=None):
    """A switch_r.dat with a given resistance for each class, a constant or a function of voltage."""
    ohms = ohms or {}
    columns = [volts]
    for name, (source, *_) in switch_r.CLASSES.items():
        value = ohms.get(name, 1e3)
        resistance = value(volts) if callable(value) else np.full_like(volts, value)
        columns.append(-switch_r.DROP / resistance)
    if header is None:
        header = " ".join(["v-sweep", *(f"i({source})" for source, *_ in switch_r.CLASSES.values())])
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=header, comments="")
    return path


def test_worst_and_its_voltage_come_from_a_bump_at_mid_rail(tmp_path):
    bump = lambda volts: 2e3 + 11e3 * np.exp(-((volts - 0.84) / 0.1) ** 2)
    result = switch_r.worst(switch_r.read_sweep(sweep_file(tmp_path / "switch_r.dat", {"array": bump})))
    ohms, volts = result["array"]
    assert ohms == pytest.approx(13e3, rel=1e-6)
    assert volts == pytest.approx(0.84)
    assert result["filter"][0] == pytest.approx(1e3, rel=1e-6)


def test_a_peak_outside_the_passed_range_is_not_counted(tmp_path):
    low = lambda volts: np.where(volts < 0.595, 50e3, 3e3)
    result = switch_r.worst(switch_r.read_sweep(sweep_file(tmp_path / "switch_r.dat", {"loop": low})))
    assert result["loop"][0] == pytest.approx(3e3, rel=1e-6)


@pytest.mark.parametrize("high_at", [0.6, 1.2])
def test_reference_takes_the_worse_level_in_both_orders(tmp_path, high_at):
    levels = lambda volts: np.where(np.isclose(volts, high_at), 9e3, np.where(np.isclose(volts, 1.8 - high_at), 4e3, 60e3))
    result = switch_r.worst(switch_r.read_sweep(sweep_file(tmp_path / "switch_r.dat", {"reference": levels})))
    assert result["reference"] == (pytest.approx(9e3, rel=1e-6), pytest.approx(high_at))


def test_vground_is_read_at_vcmi_alone(tmp_path):
    vcmi = lambda volts: np.where(np.isclose(volts, 0.45), 1.3e3, 90e3)
    result = switch_r.worst(switch_r.read_sweep(sweep_file(tmp_path / "switch_r.dat", {"vground": vcmi})))
    assert result["vground"][0] == pytest.approx(1.3e3, rel=1e-6)


def test_main_prints_kohm(tmp_path, monkeypatch, capsys):
    sweep_file(tmp_path / "switch_r.dat", {"filter": 4.5e3})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switch_r.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "r_filter_kohm = 4.5000" in lines
    assert "r_array_kohm = 1.0000" in lines


def test_reversed_current_fails(tmp_path):
    path = sweep_file(tmp_path / "switch_r.dat", {"loop": -1e3})
    with pytest.raises(MeasurementError, match="wrong way"):
        switch_r.worst(switch_r.read_sweep(path))


def test_sweep_without_vcmi_fails(tmp_path):
    path = sweep_file(tmp_path / "switch_r.dat", volts=VOLTS[VOLTS > 0.5])
    with pytest.raises(MeasurementError, match="0.450"):
        switch_r.worst(switch_r.read_sweep(path))


def test_coarse_sweep_fails(tmp_path):
    path = sweep_file(tmp_path / "switch_r.dat", volts=np.round(np.arange(0.45, 1.2 + 1e-9, 0.05), 6))
    with pytest.raises(MeasurementError, match="no point"):
        switch_r.worst(switch_r.read_sweep(path))


def test_swapped_columns_fail(tmp_path):
    names = [f"i({source})" for source, *_ in switch_r.CLASSES.values()]
    names[0], names[1] = names[1], names[0]
    path = sweep_file(tmp_path / "switch_r.dat", header=" ".join(["v-sweep", *names]))
    with pytest.raises(MeasurementError, match="header"):
        switch_r.read_sweep(path)


def test_missing_garbled_and_nan_files_fail(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError, match="no such file"):
        switch_r.read_sweep(tmp_path / "absent.dat")
    garbled = sweep_file(tmp_path / "garbled.dat")
    garbled.write_text(garbled.read_text() + "0.5 oops\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        switch_r.read_sweep(garbled)
    nan = sweep_file(tmp_path / "nan.dat", {"array": np.nan})
    with pytest.raises(MeasurementError, match="NaN"):
        switch_r.read_sweep(nan)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert switch_r.main() == 1
