import numpy as np
import pytest

from hemqad import clkgen
from hemqad.linearity import MeasurementError

VDD = 1.8
EDGE = 1e-9
QUARTER = clkgen.QUARTER
FIRST, LAST = 8e-6, 30e-6


def ramp_corners(begin, end, active_low):
    """Corners of one pulse whose 10% (or 90%) crossings fall exactly at begin and end."""
    lead = 0.1 * EDGE
    off, on = (VDD, 0.0) if active_low else (0.0, VDD)
    return [(begin - lead, off), (begin - lead + EDGE, on), (end + lead - EDGE, on), (end + lead, off)]


def line(quarters, active_low, gap, late_off=None, early_on=None, skip=(), extra=()):
    """Corner list of a phase line: it conducts in its quarters, leaving gap/2 at each boundary.

    late_off and early_on map a slot (quarter count from 0 s) to a shift of that edge; skip lists slots with no
    pulse and extra adds pulses in slots where the line should rest.
    """
    late_off, early_on = late_off or {}, early_on or {}
    slots = range(int(FIRST / QUARTER), int(LAST / QUARTER))
    active = [slot for slot in slots if (slot % 4 in quarters and slot not in skip) or slot in extra]
    runs = []
    for slot in active:
        if runs and runs[-1][1] == slot - 1:
            runs[-1][1] = slot
        else:
            runs.append([slot, slot])
    corners = [(0.0, VDD if active_low else 0.0)]
    for first, last in runs:
        begin = first * QUARTER + gap / 2 - early_on.get(first, 0.0)
        end = (last + 1) * QUARTER - gap / 2 + late_off.get(last, 0.0)
        corners += ramp_corners(begin, end, active_low)
    corners.append((LAST + QUARTER, corners[0][1]))
    return corners


def record(gap=3e-9, drive_delay=0.0, lines=None, current=-5e-6):
    """A synthetic bench record; lines overrides the corners of some signals."""
    corners = {}
    for name, (quarters, active_low) in clkgen.PHASES.items():
        corners[name] = line(quarters, active_low, gap)
    for name, (quarters, active_low) in clkgen.PRECHARGE.items():
        if name.startswith("lo"):
            corners[name] = [(0.0, VDD if active_low else 0.0), (LAST + QUARTER, VDD if active_low else 0.0)]
        else:
            late = {slot: drive_delay for slot in range(200)}
            corners[name] = line(quarters, active_low, gap, late_off=late, early_on={k: -v for k, v in late.items()})
    corners.update(lines or {})
    time = np.unique(np.concatenate([[t for t, _ in points] for points in corners.values()]))
    data = {"time": time, "vdd": np.full_like(time, VDD), "i(vclk)": np.full_like(time, current)}
    for name, points in corners.items():
        data[name] = np.interp(time, *zip(*points))
    return data


def write(path, data, names=clkgen.SIGNALS):
    header = ["time", *(name if name.startswith("i(") else f"v({name})" for name in names)]
    table = np.column_stack([data["time"], *(data[name] for name in names)])
    np.savetxt(path, table, header=" ".join(header), comments="")
    return path


def test_equal_gaps_are_measured_exactly():
    values = clkgen.figures(record(gap=3e-9))
    assert values["gap_ns"] == pytest.approx(3.0, abs=1e-3)
    assert values["phase_faults"] == 0


def test_a_doubled_gap_reads_double():
    assert clkgen.figures(record(gap=6e-9))["gap_ns"] == pytest.approx(6.0, abs=1e-3)


def test_a_late_complement_shortens_its_gap():
    late = line(*clkgen.PHASES["q1b"], 3e-9, late_off={slot: 2e-9 for slot in range(200)})
    assert clkgen.figures(record(lines={"q1b": late}))["gap_ns"] == pytest.approx(1.0, abs=1e-3)


def test_the_worst_boundary_is_picked_in_either_order():
    for first, second in ((1e-9, 2e-9), (2e-9, 1e-9)):
        late = line(*clkgen.PHASES["q0h"], 3e-9, late_off={slot: first for slot in range(200)})
        early = line(*clkgen.PHASES["fb"], 3e-9, early_on={slot: second for slot in range(200) if slot % 4 == 3})
        values = clkgen.figures(record(lines={"q0h": late, "fb": early}))
        assert values["gap_ns"] == pytest.approx(1.0, abs=1e-3)


def test_an_overlap_gives_a_negative_gap():
    late = line(*clkgen.PHASES["fa"], 3e-9, late_off={slot: 5e-9 for slot in range(200)})
    assert clkgen.figures(record(lines={"fa": late}))["gap_ns"] == pytest.approx(-2.0, abs=1e-3)


def test_a_missing_pulse_is_one_fault():
    slot = int(20e-6 / QUARTER) + 2
    missing = line(*clkgen.PHASES["q2"], 3e-9, skip=(slot,))
    assert clkgen.figures(record(lines={"q2": missing}))["phase_faults"] == 1


def test_an_extra_pulse_is_one_fault():
    slot = int(20e-6 / QUARTER) + 2
    extra = line(*clkgen.PHASES["q0b"], 3e-9, extra=(slot,))
    assert clkgen.figures(record(lines={"q0b": extra}))["phase_faults"] == 1


def test_a_pulse_in_the_wrong_quarter_is_two_faults():
    slot = int(20e-6 / QUARTER)
    moved = line(*clkgen.PHASES["q3h"], 3e-9, skip=(slot + 3,), extra=(slot + 1,))
    assert clkgen.figures(record(lines={"q3h": moved}))["phase_faults"] == 2


def test_a_complement_of_the_wrong_sense_is_caught():
    swapped = line(clkgen.PHASES["q1b"][0], False, 3e-9)
    values = clkgen.figures(record(lines={"q1b": swapped}))
    assert values["phase_faults"] == 2 * 20
    assert values["gap_ns"] < -100


def test_filter_phases_pulse_twice_a_period():
    stuck = [(0.0, 0.0), (LAST + QUARTER, 0.0)]
    assert clkgen.figures(record(lines={"fb": stuck}))["phase_faults"] == 40


def test_precharge_delay_comes_off_the_drive_gap():
    values = clkgen.figures(record(gap=3e-9, drive_delay=1e-9))
    assert values["drv_gap_ns"] == pytest.approx(2.0, abs=1e-3)
    assert values["gap_ns"] == pytest.approx(3.0, abs=1e-3)


def test_high_time_and_current():
    values = clkgen.figures(record(gap=4e-9, current=-7e-6))
    assert values["high_ns"] == pytest.approx(250 - 4 - 1.6, abs=1e-3)
    assert values["supply_ua"] == pytest.approx(7.0, rel=1e-6)


def test_a_written_record_reads_back(tmp_path):
    data = record()
    back = clkgen.read_record(write(tmp_path / "clkgen_gap.dat", data))
    assert clkgen.figures(back)["gap_ns"] == pytest.approx(3.0, abs=1e-3)


def test_a_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        clkgen.read_record(tmp_path / "clkgen_gap.dat")


def test_a_wrong_header_is_refused(tmp_path):
    names = list(clkgen.SIGNALS)
    names[3], names[4] = names[4], names[3]
    path = write(tmp_path / "clkgen_gap.dat", record(), names)
    with pytest.raises(MeasurementError, match="header"):
        clkgen.read_record(path)


def test_a_garbled_line_is_refused(tmp_path):
    path = write(tmp_path / "clkgen_gap.dat", record())
    text = path.read_text().split("\n")
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(MeasurementError, match="unreadable"):
        clkgen.read_record(path)


def test_nan_is_refused(tmp_path):
    data = record()
    data["q2"][10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        clkgen.read_record(write(tmp_path / "clkgen_gap.dat", data))


def test_a_short_record_is_refused():
    data = record()
    keep = data["time"] < 20e-6
    with pytest.raises(MeasurementError, match="cover"):
        clkgen.figures({name: values[keep] for name, values in data.items()})


def test_a_sagging_supply_is_refused():
    data = record()
    data["vdd"] = np.where(data["time"] > 15e-6, 1.5, VDD)
    with pytest.raises(MeasurementError, match="vdd"):
        clkgen.figures(data)
