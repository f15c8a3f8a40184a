import math
from pathlib import Path

import numpy as np
import pytest

from hemqad import noise
from hemqad.linearity import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def sweep(points_per_decade=20, low=10.0, high=1e9):
    decades = math.log10(high / low)
    return low * 10 ** (np.arange(int(round(decades * points_per_decade)) + 1) / points_per_decade)


def write_spectrum(path, frequency, density):
    lines = [" frequency         onoise_spectrum"]
    lines += [f" {f:.10e}  {d:.10e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")


# integration

def test_white_density():
    frequency = sweep()
    density = np.full_like(frequency, 20e-9)
    expected = 20e-9 * math.sqrt(500e3 - 10)
    assert noise.integrate_rms(frequency, density, 10, 500e3) == pytest.approx(expected, rel=1e-9)


def test_band_edges_between_points():
    frequency = sweep(points_per_decade=3)
    density = np.full_like(frequency, 1e-6)
    assert noise.integrate_rms(frequency, density, 1234, 56789) == pytest.approx(1e-6 * math.sqrt(56789 - 1234))


def test_single_pole():
    frequency = sweep()
    corner, floor = 30e3, 50e-9
    density = floor / np.sqrt(1 + (frequency / corner) ** 2)
    expected = floor * math.sqrt(corner * (math.atan(500e3 / corner) - math.atan(10 / corner)))
    assert noise.integrate_rms(frequency, density, 10, 500e3) == pytest.approx(expected, rel=0.01)
    # the tail above the band is left out
    whole = noise.integrate_rms(frequency, density, 10, 1e9)
    assert whole == pytest.approx(floor * math.sqrt(corner * math.pi / 2), rel=0.01)
    assert whole > expected * 1.01


def test_flicker_density():
    frequency = sweep()
    density = 1e-6 / np.sqrt(frequency / 10)
    expected = 1e-6 * math.sqrt(10 * math.log(500e3 / 10))
    assert noise.integrate_rms(frequency, density, 10, 500e3) == pytest.approx(expected, rel=1e-6)


def test_band_outside_the_sweep_fails():
    frequency = sweep(low=100.0, high=1e5)
    with pytest.raises(MeasurementError):
        noise.integrate_rms(frequency, np.ones_like(frequency), 10, 500e3)


# records

def test_reads_an_ngspice_spectrum():
    frequency, density = noise.read_spectrum(CASES / "noise_hold.dat")
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(1e9)
    assert 10e-9 < noise.integrate_rms(frequency, density, 10, 500e3) < 1e-3


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_spectrum(tmp_path / "noise_hold.dat")


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "noise_hold.dat"
    text = (CASES / "noise_hold.dat").read_text().split("\n")
    text[40] = " 1.0e+03  nan?"
    path.write_text("\n".join(text))
    with pytest.raises(MeasurementError):
        noise.read_spectrum(path)


def test_wrong_vector_fails(tmp_path):
    path = tmp_path / "noise_hold.dat"
    path.write_text((CASES / "noise_hold.dat").read_text().replace("onoise_spectrum", "inoise_spectrum"))
    with pytest.raises(MeasurementError):
        noise.read_spectrum(path)


def test_empty_spectrum_fails(tmp_path):
    path = tmp_path / "noise_hold.dat"
    path.write_text(" frequency         onoise_spectrum\n")
    with pytest.raises(MeasurementError):
        noise.read_spectrum(path)


def test_falling_frequency_fails(tmp_path):
    path = tmp_path / "noise_hold.dat"
    write_spectrum(path, [10, 100, 50, 1000], [1e-8] * 4)
    with pytest.raises(MeasurementError):
        noise.read_spectrum(path)


# operating point and deck

def test_operating_point_of_the_case_is_clean():
    assert noise.check_operating_point(noise.read_operating_point(CASES / "noise_op.dat")) == []


def test_servo_current_is_flagged():
    point = noise.read_operating_point(CASES / "noise_op.dat")
    point["i(lsrv2n)"] = 5e-9
    problems = noise.check_operating_point(point)
    assert len(problems) == 1 and "lsrv2n" in problems[0]


def test_unbalanced_output_is_flagged():
    point = noise.read_operating_point(CASES / "noise_op.dat")
    point["v(outp)"] += 0.02
    assert any("v(outp)" in problem for problem in noise.check_operating_point(point))


def test_truncated_operating_point_fails(tmp_path):
    path = tmp_path / "noise_op.dat"
    header, row = (CASES / "noise_op.dat").read_text().split("\n")[:2]
    path.write_text(header + "\n")
    with pytest.raises(MeasurementError):
        noise.read_operating_point(path)


def test_deck_matches_the_top_level():
    assert noise.check_deck(ROOT / "benches" / "noise.sp") == []


def test_changed_deck_is_caught(tmp_path):
    deck = tmp_path / "noise.sp"
    text = (ROOT / "benches" / "noise.sp").read_text()
    deck.write_text(text.replace("vcm vcmi ib3 q0", "vcm vcmi ib2 q0", 1))
    problems = noise.check_deck(deck)
    assert len(problems) == 1 and "xhold" in problems[0]


# kT/C

def test_capacitor_ratios_give_the_design_filter():
    # whole units: a = 1/11, b = e = 1/4; the design's 1.73031 and 0.753557 within 0.5 %
    b1, b2 = noise.filter_coefficients()
    assert b1 == pytest.approx(2 - 1 / 4 - 1 / 44, rel=1e-9)
    assert b2 == pytest.approx(0.75, rel=1e-9)
    assert b1 == pytest.approx(1.73031, rel=5e-3)
    assert b2 == pytest.approx(0.753557, rel=5e-3)


def test_word_response_has_unit_dc_gain():
    # a word lasts two cycles, so a steady code adds two responses per word
    assert np.sum(noise.word_response()) / 2 == pytest.approx(1.0, rel=1e-6)


def test_hold_term_is_ktc_of_both_sides():
    kelvin = 300.15
    expected = 2 * noise.BOLTZMANN * kelvin / noise.mim_f(22.0)
    assert noise.ktc_terms(kelvin)["hold"] == pytest.approx(expected)
    assert math.sqrt(expected) == pytest.approx(91.7e-6, rel=0.01)


def test_ktc_scales_with_temperature():
    cold, hot = noise.ktc_terms(250.0), noise.ktc_terms(500.0)
    for name in cold:
        assert hot[name] == pytest.approx(2 * cold[name])


def test_unit_capacitor():
    assert noise.mim_f(22.0) == pytest.approx(0.985e-12, rel=0.002, abs=0)


def test_snr_of_quantisation_alone():
    assert noise.snr_db(0.0) == pytest.approx(6.02 * 10 + 1.76, abs=0.02)
    assert noise.snr_db(noise.LSB_V / math.sqrt(12)) == pytest.approx(6.02 * 10 + 1.76 - 3.01, abs=0.02)


def test_run_without_the_filter_spectrum_fails(tmp_path, monkeypatch):
    for name in ("noise_hold.dat", "noise_op.dat"):
        (tmp_path / name).write_text((CASES / name).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasurementError, match="noise_filter.dat"):
        noise.main([])


def test_run_with_both_spectra_prints_the_figures(tmp_path, monkeypatch, capsys):
    for name in ("noise_hold.dat", "noise_op.dat"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "noise_filter.dat").write_text((CASES / "noise_hold.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    noise.main([])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["noise_hold_uv"]) == pytest.approx(30.7, abs=0.1)
    assert float(figures["noise_ktc_uv"]) == pytest.approx(173.2, abs=0.2)


def test_run_without_a_temperature_fails(tmp_path, monkeypatch):
    for name in ("noise_hold.dat", "noise_op.dat"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "noise_filter.dat").write_text((CASES / "noise_hold.dat").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasurementError):
        noise.main([])
