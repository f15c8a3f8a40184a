import numpy as np
import pytest

from hemqad import glitch, schedule
from hemqad.linearity import MeasurementError
from hemqad.waveform import read_wrdata

EDGE = 40.25e-6
HEIGHT = 22e-3
DECAY = 6e-9
RISE = 1e-9
AREA = HEIGHT * (DECAY - RISE)


def record(old=0.1, new=0.1, height=HEIGHT, delay=2e-9, step=0.5e-9):
    """Held output around one swap: the old level, then from the edge plus a delay the new level
    with a glitch that rises and decays exponentially, of area height (DECAY - RISE)."""
    time = np.arange(EDGE - 400e-9, EDGE + 400e-9, step)
    since = np.maximum(time - (EDGE + delay), 0)
    output = np.where(time < EDGE + delay, old, new) + height * (np.exp(-since / DECAY) - np.exp(-since / RISE))
    return time, output


# glitch area

def test_area_of_a_known_glitch():
    area, peak = glitch.glitch_area(*record(), EDGE)
    assert area == pytest.approx(AREA, rel=0.01)
    assert 0.5 * HEIGHT < peak < HEIGHT


def test_negative_glitch_has_negative_area():
    area, peak = glitch.glitch_area(*record(height=-HEIGHT), EDGE)
    assert area == pytest.approx(-AREA, rel=0.01)
    assert -HEIGHT < peak < -0.5 * HEIGHT


def test_no_glitch_no_area():
    area, peak = glitch.glitch_area(*record(height=0.0), EDGE)
    assert abs(area) < 1e-15 and abs(peak) < 1e-9


def test_holds_that_differ_by_a_twentieth_of_an_lsb_add_little():
    # the swap lands 2 ns after the edge, so a hold difference counts for those 2 ns only
    lsb = 1.2 / 1024
    steady, _ = glitch.glitch_area(*record(), EDGE)
    area, _ = glitch.glitch_area(*record(old=0.1, new=0.1 + 0.05 * lsb), EDGE)
    assert area - steady == pytest.approx(-0.05 * lsb * 2e-9, rel=0.05)


def test_glitch_on_a_late_swap():
    area, _ = glitch.glitch_area(*record(delay=20e-9), EDGE)
    assert area == pytest.approx(AREA, rel=0.01)


def test_coarse_points_give_the_same_area():
    fine, _ = glitch.glitch_area(*record(step=0.5e-9), EDGE)
    coarse, _ = glitch.glitch_area(*record(step=1e-9), EDGE)
    assert coarse == pytest.approx(fine, rel=0.05)


def test_swap_outside_the_record_fails():
    time, output = record()
    with pytest.raises(MeasurementError):
        glitch.glitch_area(time, output, time[-1] - 100e-9)


def test_spread_and_largest_in_both_orders():
    assert glitch.spread([1.0, 4.0, 2.5]) == pytest.approx(3.0)
    assert glitch.spread([4.0, 1.0, 2.5]) == pytest.approx(3.0)
    assert glitch.largest_magnitude([0.01, -0.03, 0.02]) == pytest.approx(-0.03)
    assert glitch.largest_magnitude([-0.03, 0.01, 0.02]) == pytest.approx(-0.03)
    assert glitch.largest_magnitude([0.02, 0.01, -0.015]) == pytest.approx(0.02)
    with pytest.raises(MeasurementError):
        glitch.spread([1.0])


# settling

def test_settling_of_a_known_approach():
    instants = 30e-6 + np.arange(40) * 0.5e-6
    lsb = 1.17e-3
    # 100 LSB away, falling by e every 2 us: within 1 LSB after 9.21 us, 0.5 LSB after 10.6 us
    values = 0.6 - 100 * lsb * np.exp(-(instants - instants[0]) / 2e-6)
    assert glitch.settling_ns(instants, values, 0.6, lsb, 1.0) == pytest.approx(9500)
    assert glitch.settling_ns(instants, values, 0.6, lsb, 0.5) == pytest.approx(11000)


def test_overshoot_counts_as_unsettled():
    instants = np.arange(10) * 0.5e-6
    values = np.array([0.0, 0.5, 0.603, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6, 0.6])
    assert glitch.settling_ns(instants, values, 0.6, 1e-3, 1.0) == pytest.approx(1500)


def test_unsettled_step_fails():
    instants = np.arange(10) * 0.5e-6
    values = np.linspace(0, 0.6, 10)
    with pytest.raises(MeasurementError):
        glitch.settling_ns(instants, values, 0.7, 1e-3, 0.5)


# schedule

def test_swap_edges_of_the_first_block():
    edges = glitch.swap_edges()
    # code 0 runs 24 words from 10 us and is read four periods later
    first = schedule.START + (24 - 2 + schedule.LATENCY) * schedule.PERIOD
    assert edges[0] == pytest.approx([first + 0.25e-6, first + 0.75e-6, first + 1.25e-6, first + 1.75e-6])
    assert edges.shape == (len(glitch.CODES), 4)


def test_fine_points_rise():
    points = glitch.fine_points(glitch.swap_edges())
    assert np.all(np.diff(points) > 0)
    assert np.min(np.diff(points)) == pytest.approx(glitch.FINE_STEP, rel=1e-3)


def test_stimulus_is_the_committed_one():
    committed = (glitch.ROOT_BENCHES / "glitch_data.inc").read_text().rstrip("\n").split("\n")
    assert glitch.stimulus() == committed


# power and common mode

def test_power_by_supply():
    time = np.linspace(0, 10e-6, 1001)
    data = {"time": time, "vdd": np.full_like(time, 1.8), "ivdd": np.full_like(time, -0.5e-3),
            "refp": np.full_like(time, 1.2), "irefp": np.full_like(time, -10e-6),
            "refn": np.full_like(time, 0.6), "irefn": np.full_like(time, 20e-6)}
    power = glitch.supply_power_mw(data, 1e-6, 9e-6)
    assert power["vdd"] == pytest.approx(0.9)
    assert power["refp"] == pytest.approx(0.012)
    assert power["refn"] == pytest.approx(-0.012)


def test_common_mode():
    time = np.linspace(0, 10e-6, 1001)
    data = {"time": time, "outp": 0.9 + 0.3 * np.sin(time * 1e6), "outn": 0.9 - 0.3 * np.sin(time * 1e6) + 0.01}
    assert glitch.output_common_mode(data, 1e-6, 9e-6) == pytest.approx(0.905)
    with pytest.raises(MeasurementError):
        glitch.output_common_mode(data, 1e-6, 11e-6)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        glitch.load(tmp_path)
    (tmp_path / "glitch.dat").write_text("1e-9 0.9 1e-9 0.9\n2e-9 x 2e-9 0.9\n")
    with pytest.raises(MeasurementError):
        glitch.load(tmp_path)
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "glitch.dat", glitch.SIGNALS)


# whole record

def glitched_record(height_at_zero, height_at_full):
    """The ideal chain record of the glitch bench, with a glitch at every swap whose height moves
    linearly with the held differential output."""
    from records import LSB, synthetic

    data = synthetic(glitch.CODES, glitch.SAMPLES, step=1e-9)
    time = data["time"]
    output = data["outp"] - data["outn"]
    phase = (time - schedule.START) % (schedule.PERIOD / 2) - schedule.HOLDS[0][0] % (schedule.PERIOD / 2)
    since = np.where(phase >= 0, phase, phase + schedule.PERIOD / 2)
    level = (output + 0.6) / 1.2
    height = height_at_zero + (height_at_full - height_at_zero) * level
    pulse = height * (np.exp(-since / DECAY) - np.exp(-since / RISE))
    data["outp"] = data["outp"] + pulse / 2
    data["outn"] = data["outn"] - pulse / 2
    return data, LSB


def test_constant_glitch_over_the_codes():
    data, lsb = glitched_record(HEIGHT, HEIGHT)
    figures = glitch.measure(data)
    assert figures["lsb"] == pytest.approx(lsb, rel=1e-3)
    assert figures["areas"] == pytest.approx(np.full((len(glitch.CODES), 4), AREA), rel=0.02)
    assert glitch.spread(figures["areas"].mean(axis=1)) < 0.02 * AREA
    assert figures["settling"] == [0.0, 0.0]


def test_code_dependent_glitch():
    data, _ = glitched_record(HEIGHT, 2 * HEIGHT)
    areas = glitch.measure(data)["areas"].mean(axis=1)
    low, high = glitch.CODES.index(0), glitch.CODES.index(1023)
    assert areas[low] == pytest.approx(AREA, rel=0.03)
    assert areas[high] == pytest.approx(2 * AREA, rel=0.03)
    assert glitch.spread(areas) == pytest.approx(AREA, rel=0.05)


def test_deck_runs_to_the_schedule_end():
    import re

    text = (glitch.ROOT_BENCHES / "glitch.sp").read_text()
    stop = re.search(r"^\.tran\s+\S+\s+(\d+)u\b", text, flags=re.MULTILINE)
    assert stop and float(stop.group(1)) * 1e-6 == pytest.approx(schedule.stop_time(glitch.CODES, glitch.SAMPLES))
