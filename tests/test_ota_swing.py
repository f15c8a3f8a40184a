import math

import numpy as np
import pytest

from hemqad import ota_swing
from hemqad.linearity import MeasurementError

HEADER = "v-sweep v(outp) v(outn) v(inp) v(inn)"
ZERO_GAIN = 10 ** (70 / 20)
CUBIC = (1e-3 - 1 / ZERO_GAIN) / (3 * 0.6 ** 2)     # 60 dB at +-0.6 V


def sweep_file(path, error=None, stop=0.75, step=0.005, header=HEADER, offset=0.3e-3):
    """An ota_swing.dat whose input error is error(output), the default 70 dB at zero and 60 dB at +-0.6 V."""
    error = error or (lambda out: out / ZERO_GAIN + CUBIC * out ** 3)
    target = np.round(np.arange(-stop, stop + step / 2, step), 9)
    out = target - error(target)
    miss = error(out) + offset
    table = np.column_stack([target, 0.9 + out / 2, 0.9 - out / 2, 0.45 + miss / 2, 0.45 - miss / 2])
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")
    supply_file(path.parent / "ota_supply.dat", target)
    return path


def supply_file(path, target, amps=200e-6):
    np.savetxt(path, np.column_stack([target, np.full_like(target, amps)]), fmt="%.12e",
               header="v-sweep i(vota)", comments="")


def test_known_gains_at_zero_and_both_ends(tmp_path):
    low, zero, high = ota_swing.swing_gains(sweep_file(tmp_path / "ota_swing.dat"))
    assert zero == pytest.approx(ZERO_GAIN, rel=0.01)
    assert low == pytest.approx(1000, rel=0.01)
    assert high == pytest.approx(1000, rel=0.01)


def test_the_figure_is_the_worse_end(tmp_path, monkeypatch, capsys):
    # a square term lowers the gain at +0.6 V to 55 dB and raises it at -0.6 V
    square = (10 ** (-55 / 20) - 1e-3) / (2 * 0.6)
    sweep_file(tmp_path / "ota_swing.dat", lambda out: out / ZERO_GAIN + CUBIC * out ** 3 + square * out ** 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_swing.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["gain_db"]) == pytest.approx(55, abs=0.1)
    assert float(figures["gain0_db"]) == pytest.approx(70, abs=0.1)
    assert float(figures["supply_ua"]) == pytest.approx(200, abs=1e-3)


def test_a_supply_current_of_the_wrong_sign_fails(tmp_path, monkeypatch):
    path = sweep_file(tmp_path / "ota_swing.dat")
    supply_file(tmp_path / "ota_supply.dat", np.loadtxt(path, skiprows=1)[:, 0], amps=-200e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_swing.main() == 1


def test_half_the_gain_reads_6_db_lower(tmp_path):
    _, zero, _ = ota_swing.swing_gains(sweep_file(tmp_path / "ota_swing.dat", lambda out: 2 * out / ZERO_GAIN))
    assert 20 * math.log10(zero) == pytest.approx(70 - 20 * math.log10(2), abs=0.05)


def test_an_inverting_error_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ota_swing.swing_gains(sweep_file(tmp_path / "ota_swing.dat", lambda out: -out / ZERO_GAIN))


@pytest.mark.parametrize("garble", ["header", "nan", "short", "missing", "no_supply"])
def test_garbled_input_fails(tmp_path, monkeypatch, capsys, garble):
    path = tmp_path / "ota_swing.dat"
    if garble == "header":
        sweep_file(path, header="v-sweep v(outp) v(outn) v(inn) v(inp)")
    elif garble == "nan":
        sweep_file(path)
        lines = path.read_text().splitlines()
        lines[100] = " ".join(["nan"] * 5)
        path.write_text("\n".join(lines) + "\n")
    elif garble == "short":
        sweep_file(path, stop=0.5)
    elif garble == "no_supply":
        sweep_file(path)
        (tmp_path / "ota_supply.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ota_swing.main() == 1
    output = capsys.readouterr()
    assert "gain_db" not in output.out
    assert output.err.startswith("ota_swing: ")
