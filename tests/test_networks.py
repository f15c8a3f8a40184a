"""Network capacitors from netlists, and the charge benches' fits on made-up records."""

from pathlib import Path

import numpy as np
import pytest

from hemqad import networks, ratios
from hemqad.core_nodes import NetlistError
from hemqad.linearity import MeasurementError

UNIT = 2e-15 * 10.96 ** 2


def test_schematic_ratios_are_whole_units():
    found = networks.read(networks.schematic_text())
    assert networks.ratios(found) == pytest.approx({
        "damping/forward": 1.0, "forward/integrator2": 0.25, "damping/integrator2": 0.25,
        "loop/integrator1": 1 / 11, "input_a/input_b": 1.0, "hold1/hold2": 1.0}, rel=1e-12, abs=0)
    assert networks.capacitor(found, "integrator1", "n") == (pytest.approx(11 * UNIT, rel=1e-12, abs=0), 11)


def test_plate_to_plate_capacitance_belongs_to_the_capacitor():
    text = networks.schematic_text().replace(
        ".ends biquad_network", "c1 loop_sum_p loop_in_p 2f\nc2 loop_in_p vss 3f\nc3 loop_sum_p sum1p 1f\n.ends biquad_network")
    found = networks.read(text)
    assert networks.capacitor(found, "loop")[0] == pytest.approx(UNIT + 2e-15, rel=1e-12, abs=0)
    assert networks.net_load(found, "biquad_network", "loop_in_p") == pytest.approx(3e-15, rel=1e-12, abs=0)
    assert networks.net_load(found, "biquad_network", "loop_sum_p") == pytest.approx(1e-15, rel=1e-12, abs=0)


def test_a_multiplied_or_missing_capacitor_is_refused():
    text = networks.schematic_text()
    with pytest.raises(NetlistError):
        networks.read(text.replace("w=10.81 l=10.81", "w=10.81 l=10.81 m=2", 1))
    found = networks.read(text.replace("xcl_p0 loop_sum_p loop_in_p", "xcl_p0 loop_sum_p v1p"))
    with pytest.raises(NetlistError):
        networks.capacitor(found, "loop")


def filter_table(values):
    """A made-up record of the filter bench: each window's charge lands in its middle."""
    cycles = np.arange(0, 19)
    v1 = np.where((cycles >= 2) & (cycles <= 9), 0.1 * np.where(cycles % 2 == 0, 1.0, -1.0), 0.0)
    out = np.where((cycles >= 10) & (cycles <= 17), 0.1 * np.where(cycles % 2 == 0, 1.0, -1.0), 0.0)
    time = np.linspace(0, 9.5e-6, 19001)
    columns = []
    for sign, side in ((1.0, "p"), (-1.0, "n")):
        first, second = np.zeros_like(time), np.zeros_like(time)
        for k in cycles[1:]:
            fa, fb = time >= k * 0.5e-6 + 100e-9, time >= k * 0.5e-6 + 400e-9
            first += fa * (values["integrator1", side] * sign * (v1[k] - v1[k - 1])
                           + values["loop", side] * sign * out[k - 1] + 1e-3)
            second += fa * values["integrator2", side] * sign * (out[k] - out[k - 1])
            second += fb * (values["forward", side] * -sign * v1[k] + values["damping", side] * sign * out[k])
        columns += [first, second]
    return np.column_stack([time, columns[0], columns[2], columns[1], columns[3]])


def test_filter_fit_finds_the_capacitors():
    values = {(name, side): 0.25 * (1.0 + 0.01 * index) for index, (name, side) in enumerate(
        (name, side) for name in ("loop", "integrator1", "forward", "damping", "integrator2") for side in "pn")}
    assert ratios.filter_capacitors(filter_table(values)) == pytest.approx(values, rel=1e-9)


def test_a_drive_that_steps_one_way_is_refused():
    with pytest.raises(MeasurementError):
        ratios.fit(np.ones(4), [0.1, 0.1, 0.2, 0.1])
    with pytest.raises(MeasurementError):
        ratios.charge_at(np.array([[0.0, 0.0], [1e-6, 1.0]]), 1, [2e-6])


def test_ratios_compare_each_side_and_twin():
    found = {("forward", "p"): 0.5, ("forward", "n"): 0.5, ("integrator2", "p"): 2.0, ("integrator2", "n"): 1.0}
    rows = ratios.ratios(found, (("forward/integrator2", "forward", "integrator2"),))
    assert rows["forward/integrator2 P"] == (0.25, 0.25)
    assert rows["forward/integrator2 N"] == (0.5, 0.25)
    assert rows["integrator2 P/N"] == (2.0, 1.0)


# the drawn networks, as `make extract` leaves them

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"


def test_extracted_ratios_follow_the_schematic():
    paths = [EXTRACTED / f"{cell}.spice" for cell in networks.CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        pytest.fail(f"no extraction: {', '.join(missing)}; run `make extract`")
    text = "\n".join(path.read_text() for path in paths)
    assert all(networks.is_extracted(text, cell) for cell in networks.CELLS)
    drawn = networks.ratios(networks.read(text))
    schematic = networks.ratios(networks.read(networks.schematic_text()))
    for label, value in drawn.items():
        print(f"{label}: extracted {value:.5f}, schematic {schematic[label]:.5f}, "
              f"{100 * (value / schematic[label] - 1):+.3f} %")
        assert value == pytest.approx(schematic[label], rel=5e-3)
    for name, (found, units) in networks.unit_counts(networks.read(text)).items():
        assert found == units, name
