import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hemqad import loops
from hemqad.linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(2, 10, 321)


def two_pole(frequency, gain, first, second):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_answer(gain, first, second):
    """Crossover and margin of a two-pole loop, from |T| = 1 as a quadratic in f squared."""
    b = first**2 + second**2
    c = first**2 * second**2 * (1 - gain**2)
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * c)) / 2)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


# phase margin

@pytest.mark.parametrize("second", [30e6, 100e6, 400e6])
def test_margin_of_a_two_pole_loop(second):
    margin, crossing = loops.phase_margin(FREQUENCY, two_pole(FREQUENCY, 1000, 30e3, second))
    expected, expected_crossing = two_pole_answer(1000, 30e3, second)
    assert margin == pytest.approx(expected, abs=0.3)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)


def test_a_third_pole_gives_a_negative_margin():
    loop = two_pole(FREQUENCY, 1000, 30e3, 10e6) / (1 + 1j * FREQUENCY / 10e6)
    margin, _ = loops.phase_margin(FREQUENCY, loop)
    assert margin < 0


def test_the_least_margin_of_several_crossings_is_taken():
    # a resonance at 30 MHz lifts the loop above one again after it has crossed near 11 MHz
    s = 1j * FREQUENCY
    loop = 1e4 / (1 + s / 1e3) / (1 + s / (10 * 3e7) + (s / 3e7) ** 2)
    assert np.count_nonzero(np.diff(np.sign(np.log(np.abs(loop))))) == 3
    first = loops.phase_margin(FREQUENCY[:210], loop[:210])
    assert first[0] > 60 and first[1] == pytest.approx(11.83e6, rel=0.01)
    margin, crossing = loops.phase_margin(FREQUENCY, loop)
    assert margin < 0
    assert crossing == pytest.approx(33.9e6, rel=0.02)


@pytest.mark.parametrize("case", ["inverted", "below_one", "above_one_at_the_top", "nan", "short", "falling", "length"])
def test_a_loop_without_a_clean_crossover_fails(case):
    loop = two_pole(FREQUENCY, 1000, 30e3, 100e6)
    frequency = FREQUENCY.copy()
    if case == "inverted":
        loop = -loop
    elif case == "below_one":
        loop = loop / 2000
    elif case == "above_one_at_the_top":
        loop = two_pole(FREQUENCY, 1e9, 30e3, 100e9)
    elif case == "nan":
        loop[100] = np.nan
    elif case == "short":
        frequency, loop = frequency[:2], loop[:2]
    elif case == "falling":
        frequency = frequency[::-1]
    elif case == "length":
        loop = loop[:-1]
    with pytest.raises(MeasurementError):
        loops.phase_margin(frequency, loop)


# loop gain from injections

def middlebrook_case():
    """Loop with a driver of gain -L and impedance Zo into a load Zl: (Tv, Ti, true loop gain)."""
    s = 1j * 2 * np.pi * FREQUENCY
    forward = 1500 / ((1 + s / 2e5) * (1 + s / 1e9))
    source = 2e6 / (1 + s * 2e6 * 0.5e-12)
    load = 1 / (s * 2e-12) + 3e3
    ratio = source / load
    truth = forward / (1 + ratio)
    return forward + ratio, (1 + forward) / ratio, truth


def test_double_injection_returns_the_loop_gain():
    voltage, current, truth = middlebrook_case()
    assert np.allclose(loops.middlebrook(voltage, current), truth, rtol=1e-9)
    assert np.allclose(loops.middlebrook(current, voltage), truth, rtol=1e-9)
    # either injection alone is off by the impedance ratio
    assert not np.allclose(voltage, truth, rtol=0.05)


def test_impedance_ratio_returns_the_loop_gain():
    loop = two_pole(FREQUENCY, 300, 50e3, 40e6)
    held = 1e6 / (1 + 1j * FREQUENCY / 1e5)
    assert np.allclose(loops.blackman(held, held / (1 + loop)), loop)
    with pytest.raises(MeasurementError):
        loops.blackman(held, np.zeros_like(held))


# records

def write_ac(path, frequency, vectors):
    names = " ".join(f"{name} {name}" for name in vectors)
    rows = [frequency] + [part for value in vectors.values() for part in (value.real, value.imag)]
    with open(path, "w") as file:
        file.write(f" frequency {names}\n")
        np.savetxt(file, np.column_stack(rows), fmt="%.12e")


def write_ota(folder, quarter, index, path, gain=2000.0, second=150e6, cm_gain=250.0, cm_second=60e6):
    """The four ac records of one OTA whose loops are known.

    The cell (gain A, output resistance Ro) drives a capacitive network with feedback factor 0.6,
    so the loop gain is A 0.6 Zl / (Zl + Zo) with a second pole in A.
    """
    s = 1j * 2 * np.pi * FREQUENCY
    amplifier = gain / ((1 + s / (2 * np.pi * 20e3)) * (1 + s / (2 * np.pi * second)))
    factor = 0.6
    source = 10.0
    load = 1 / (s * 2e-12)
    forward = amplifier * factor
    ratio = source / load

    # voltage injection: the load side gets 1 / (1 + L + Zo/Zl) and the cell side 1 less
    loaded = 1 / (1 + forward + ratio)
    driven = loaded - 1
    gate = -factor * loaded
    half = {"drvp": driven / 2, "drvn": -driven / 2, "loadp": loaded / 2, "loadn": -loaded / 2,
            "ginp": gate / 2, "ginn": -gate / 2}
    write_ac(folder / f"ac_q{quarter}_{index}_dv.dat", FREQUENCY,
             {f"v({path}.{name})": half[name] for name in ("drvp", "drvn", "loadp", "loadn", "ginp", "ginn")})

    # current injection at the cell side; each series source reads the current back into the cell
    node = 1 / (1 / load + (1 + forward) / source)
    into_load = node / load
    write_ac(folder / f"ac_q{quarter}_{index}_di.dat", FREQUENCY,
             {f"i(v.{path}.vbrkp)": -into_load / 2, f"i(v.{path}.vbrkn)": into_load / 2})

    # common mode: held impedance and the closed-loop one
    cm_loop = cm_gain / ((1 + s / (2 * np.pi * 100e3)) * (1 + s / (2 * np.pi * cm_second)))
    held = 1 / (1 / 3e6 + s * 2e-12)
    for run, impedance in (("ch", held), ("cf", held / (1 + cm_loop))):
        write_ac(folder / f"ac_q{quarter}_{index}_{run}.dat", FREQUENCY,
                 {f"v({path}.drvp)": impedance / 2, f"v({path}.drvn)": impedance / 2})
    truth = forward * load / (load + source)
    return truth, cm_loop


def test_loops_reads_the_records_with_their_signs(tmp_path):
    truth, cm_loop = write_ota(tmp_path, 1, 0, "xf.xa")
    gain_db, margin, cm_margin = loops.loops(tmp_path, 1, 0, "xf.xa")
    assert gain_db == pytest.approx(20 * math.log10(2000), abs=0.05)
    assert margin == pytest.approx(loops.phase_margin(FREQUENCY, truth), rel=1e-6)
    assert cm_margin == pytest.approx(loops.phase_margin(FREQUENCY, cm_loop), rel=1e-6)
    # 1200 in the loop from 20 kHz crosses near 24 MHz, ahead of the second pole at 150 MHz
    expected, _ = two_pole_answer(2000 * 0.6, 20e3, 150e6)
    assert margin[0] == pytest.approx(expected, abs=1.0)
    expected_cm, _ = two_pole_answer(250, 100e3, 60e6)
    assert cm_margin[0] == pytest.approx(expected_cm, abs=0.5)


def test_a_slower_second_pole_reads_less_margin(tmp_path):
    write_ota(tmp_path, 0, 0, "xf.xa", second=150e6)
    write_ota(tmp_path, 0, 1, "xf.xb", second=40e6, cm_second=15e6)
    fast = loops.loops(tmp_path, 0, 0, "xf.xa")
    slow = loops.loops(tmp_path, 0, 1, "xf.xb")
    assert slow[1][0] < fast[1][0] - 10
    assert slow[2][0] < fast[2][0] - 10


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "header", "frequencies"])
def test_damaged_records_fail(tmp_path, damage):
    write_ota(tmp_path, 2, 0, "xf.xa")
    record = tmp_path / "ac_q2_0_di.dat"
    lines = record.read_text().split("\n")
    if damage == "missing":
        record.unlink()
    elif damage == "garbled":
        lines[5] = lines[5][:30] + " x"
        record.write_text("\n".join(lines))
    elif damage == "nan":
        lines[5] = " ".join(["nan"] + lines[5].split()[1:])
        record.write_text("\n".join(lines))
    elif damage == "header":
        record.write_text("\n".join([lines[0].replace("vbrkn", "vbrkx")] + lines[1:]))
    elif damage == "frequencies":
        record.write_text("\n".join(lines[:1] + lines[2:]))
    with pytest.raises(MeasurementError):
        loops.loops(tmp_path, 2, 0, "xf.xa")


def test_operating_point_file_reads_by_name(tmp_path):
    record = tmp_path / "op.dat"
    record.write_text(" vdd  vdd  vcm  l.x.lsrvp#branch\n 1.8 1.8 0.9 1e-12\n")
    assert loops.read_operating_point(record) == {"vdd": 1.8, "vcm": 0.9, "l.x.lsrvp#branch": 1e-12}
    record.write_text(" vdd  vdd  vcm\n 1.8 1.8\n")
    with pytest.raises(MeasurementError):
        loops.read_operating_point(record)


# worst cases

def result(quarter, label, gain, margin, cm_margin):
    return (quarter, label, "x." + label, gain, (margin, 1e7), (cm_margin, 1e7))


def test_each_worst_is_picked_in_either_order():
    first = result(0, "a", 66.0, 70.0, 55.0)
    second = result(3, "b", 64.0, 75.0, 60.0)
    third = result(1, "c", 68.0, 52.0, 65.0)
    for order in ([first, second, third], [third, second, first]):
        gain, differential, common = loops.worst_cases(order)
        assert (gain, differential, common) == (second, third, first)
    with pytest.raises(MeasurementError):
        loops.worst_cases([])


# operating point

PATHS = [("xf.xa", "biquad xa"), ("xh.xa", "shbuf xa")]


def sensible_point():
    point = {"vdd": 1.8, "vcm": 0.9, "vcmi": 0.45}
    for path, _ in PATHS:
        point.update({f"{path}.drvp": 0.898, f"{path}.drvn": 0.897, f"{path}.ginp": 0.45, f"{path}.ginn": 0.45,
                      f"l.{path}.lsrvp#branch": 2e-12, f"l.{path}.lsrvn#branch": -2e-12,
                      f"l.{path}.lsrvc#branch": 1e-12, f"v.{path}.vbrkp#branch": 5.0})
    return point


@pytest.mark.parametrize("change, words", [
    ({"xh.xa.drvp": 1.1, "xh.xa.drvn": 1.1}, "output common mode"),
    ({"xf.xa.drvp": 0.93}, "apart"),
    ({"xf.xa.ginp": 0.6, "xf.xa.ginn": 0.6}, "input common mode"),
    ({"l.xh.xa.lsrvc#branch": -5e-8}, "servo lsrvc"),
    ({"xf.floating": 2.3}, "outside the rails"),
])
def test_an_operating_point_off_is_reported(change, words):
    assert loops.check_operating_point(sensible_point(), PATHS, 1, 1.8) == []
    point = sensible_point()
    point.update(change)
    problems = loops.check_operating_point(point, PATHS, 1, 1.8)
    assert len(problems) == 1 and words in problems[0]


def test_a_missing_operating_point_value_fails():
    point = sensible_point()
    del point["xh.xa.ginn"]
    with pytest.raises(MeasurementError):
        loops.check_operating_point(point, PATHS, 0, 1.8)


# netlists

def test_only_ota_instances_are_swapped():
    text = "\n".join([
        ".subckt blk a b",
        "xamp1 vdd vss a b",
        "+ o1 o2 vcm ib fa fb fab fbb ota",
        "xother a b ota_big",
        "xsw a ota b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "* xamp3 a b ota",
        "xamp2 a b c ota m=1",
        ".ends blk",
    ])
    swapped, count = loops.swap_cell(text, "ota", "ota_loop")
    assert count == 2
    lines = swapped.split("\n")
    assert lines[1].endswith("fbb ota_loop")
    assert "ota_big" in lines[2] and "ota_loop" not in lines[2]
    assert lines[3].split()[2] == "ota"
    assert lines[4] == "xamp2 a b c ota_loop m=1"


def test_clock_levels_follow_the_quarter():
    for quarter in loops.QUARTERS:
        levels = loops.clock_levels(quarter, 1.8)
        assert [levels[f"q{index}"] for index in loops.QUARTERS] == [1.8 if index == quarter else 0 for index in loops.QUARTERS]
        assert all(levels[f"q{index}h"] == levels[f"q{index}"] for index in loops.QUARTERS)
        assert all(levels[f"q{index}b"] == 1.8 - levels[f"q{index}"] for index in loops.QUARTERS)
        assert levels["fa"] == levels["fah"] == (1.8 if quarter in (0, 2) else 0)
        assert levels["fb"] == levels["fbh"] == (1.8 if quarter in (1, 3) else 0)
        assert levels["fab"] == 1.8 - levels["fa"] and levels["fbb"] == 1.8 - levels["fb"]


def test_the_deck_holds_every_ota_of_the_filter_and_hold(tmp_path):
    paths = loops.write_deck(tmp_path, 2, "header.spice", "cells.spice", 1.8)
    labels = sorted(label for _, label in paths)
    assert labels == ["biquad xamp1", "biquad xamp2", "shbuf xamp"]
    deck = (tmp_path / "quarter2.sp").read_text()
    assert " ota\n" not in deck.split(".ends ota_loop")[1]
    assert "vclk_q2 q2 0 1.8" in deck and "vclk_q0 q0 0 0" in deck and "vclk_fab fab 0 0" in deck
    for index in range(len(paths)):
        for run in loops.RUNS:
            assert f"ac_q2_{index}_{run}.dat" in deck


def test_a_net_that_no_bench_source_drives_fails(tmp_path):
    for name in ("benches", "blocks"):
        shutil.copytree(ROOT / name, tmp_path / name)
    top = tmp_path / "blocks" / "hemqad.spice"
    top.write_text(top.read_text().replace("sharen", "sharex"))
    with pytest.raises(MeasurementError, match="sharex"):
        loops.write_deck(tmp_path, 0, "header.spice", "cells.spice", 1.8, root=tmp_path)


def test_a_failed_simulation_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    (tmp_path / "quarter0.sp").write_text("broken deck\nr1 a\n.end\n")
    with pytest.raises(MeasurementError):
        loops.simulate(tmp_path, 0)


def test_the_command_fails_outside_signoff():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "hemqad.loops"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
