"""The real-number model in Icarus against hand-worked cases, and the bench's block figures."""

import math
import shutil

import numpy as np
import pytest

from hemqad import model, networks, schedule
from hemqad.core_nodes import NetlistError
from hemqad.linearity import MeasurementError, transfer_lsb

LSB = 1.2 / 1024


@pytest.fixture(autouse=True)
def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")


def held(codes, words=60):
    """Words holding each code `words` periods, and the last row of each code's reads."""
    sequence = np.repeat(np.asarray(codes), words)
    sequence = np.concatenate((sequence, np.full(schedule.LATENCY + 1, codes[-1])))
    rows = np.arange(len(codes)) * words + words - 1 + schedule.LATENCY
    return sequence, rows


def settled(parameters, codes, folder, draw=None, words=60):
    sequence, rows = held(codes, words)
    return model.checked_run(parameters, sequence, folder, draw)[rows]


def ideal_level(code):
    return 0.6 * (2 * code - 1023) / 1024


def write(tmp_path, name="parameters.txt", **changes):
    values = model.ideal_parameters()
    values.update(changes)
    return model.write_parameters(tmp_path / name, values)


# ideal model

def test_ideal_model_lands_on_the_ideal_levels(tmp_path):
    codes = [1023, 0, 511, 512, 300]
    reads = settled(None, codes, tmp_path)
    for code, row in zip(codes, reads):
        assert row == pytest.approx([ideal_level(code)] * 2, abs=0.01 * LSB)


def test_the_ideal_file_matches_the_built_in_values(tmp_path):
    codes = [1023, 5]
    assert np.allclose(settled(write(tmp_path), codes, tmp_path / "a"), settled(None, codes, tmp_path / "b"), atol=1e-12)


def test_latency_and_hold_instants(tmp_path):
    words = np.zeros(80, dtype=int)
    words[60:] = 1023
    change = model.checked_run(None, words, tmp_path / "step") - model.checked_run(None, np.zeros(80, dtype=int), tmp_path / "zero")
    # word 60 first reaches the hold that is read late in the first half of period 64
    assert np.all(change[:64] == 0)
    assert change[64, 0] > 1 * LSB
    assert change[64, 1] > change[64, 0]


def test_word_and_word_valid_follow_the_shared_codes(tmp_path):
    words = np.array([5, 1023, 0, 512, 77, 900, 3, 3, 3])
    _, shared, valid = model.run_records(None, words, tmp_path)
    assert list(shared[3:]) == list(words[:-3])
    assert list(valid[:3]) == [0, 0, 0] and list(valid[3:]) == [1] * 6


# charge equations

def share_level(nodes_p, nodes_n, code, c_input, charge=(0.0, 0.0, 0.0, 0.0)):
    totals = {"p": nodes_p, "n": nodes_n}
    before_p, before_n = model.c9_levels(totals, code)
    level_p = (nodes_p[10] * before_p + c_input * 0.9 + charge[0] + charge[1] * (before_p - 0.9)) / (nodes_p[10] + c_input)
    level_n = (nodes_n[10] * before_n + c_input * 0.9 + charge[2] + charge[3] * (before_n - 0.9)) / (nodes_n[10] + c_input)
    return level_p - level_n


@pytest.mark.parametrize("node", [10, 9, 1])
def test_a_larger_node_moves_the_levels_as_the_bisection_does(tmp_path, node):
    nodes_p = np.full(11, 0.98e-12)
    nodes_p[node] *= 1.01
    nodes_n = np.full(11, 0.98e-12)
    parameters = write(tmp_path, node_p=nodes_p, charge_p0=0.05e-15, charge_n1=0.02e-12)
    codes = [0, 511, 512, 1023]
    reads = settled(parameters, codes, tmp_path)
    for code, row in zip(codes, reads):
        # with infinite gain the output is the shared level times (A + B) / (2 loop)
        expected = share_level(nodes_p, nodes_n, code, 0.98e-12, (0.05e-15, 0.0, 0.0, 0.02e-12)) * 0.98 / 0.49
        assert row == pytest.approx([expected] * 2, abs=1e-3 * LSB)


def test_share_charge_fit_recovers_planted_charges():
    totals = {"p": np.full(11, 0.98e-12), "n": np.full(11, 0.99e-12)}
    c_input = 0.99e-12
    planted = {"p": (0.3e-15, 0.01e-12), "n": (-0.2e-15, 0.03e-12)}
    shared = np.empty((2, len(model.CORE_CODES)))
    for index, code in enumerate(model.CORE_CODES):
        for row, side in enumerate("pn"):
            before = model.c9_levels(totals, code)[row]
            q0, q1 = planted[side]
            shared[row, index] = (totals[side][10] * before + c_input * 0.9 + q0 + q1 * (before - 0.9)) / (totals[side][10] + c_input)
    fits = model.share_charge(totals, shared, c_input)
    for side in "pn":
        assert fits[side] == pytest.approx(planted[side], rel=1e-6, abs=1e-22)


# OTA gain and settling

def finite_gain_level(code, gain):
    """DC output with a linear OTA of this gain, from the charge balance of both integrators."""
    half, loop, forward, damping = 0.49e-12, 0.245e-12, 0.246443 * 1.99e-12, 0.246443 * 1.99e-12
    share = ideal_level(code) / 2
    # (half + loop) v1 / A = half share - loop y, (forward + damping) y / A = forward v1 - damping y
    ratio = (damping + (forward + damping) / gain) / forward
    return half * share / (loop + (half + loop) * ratio / gain)


def held_level(level, gain, capacitor, plate):
    """Settled output of the hold for a settled filter output: the summing node's own charge
    returns unchanged from hold to hold, so only the pair's capacitors count."""
    return level / (1 + (capacitor + plate) / (capacitor * gain))


def linear_ota(gain):
    return {"ota_out": np.array([-1.0, 1.0]), "ota_in": np.array([-1.0, 1.0]) / gain}


def test_finite_gain_lowers_the_output_by_the_charge_balance(tmp_path):
    gain = 500.0
    parameters = write(tmp_path, **linear_ota(gain), hold_ota=0)
    reads = settled(parameters, [1023, 0], tmp_path, words=60)
    assert reads[0, 0] == pytest.approx(finite_gain_level(1023, gain), abs=1e-3 * LSB)
    assert reads[1, 0] == pytest.approx(finite_gain_level(0, gain), abs=1e-3 * LSB)
    # about three times the summing node's error, so a gain of 500 costs 0.6 %
    assert reads[0, 0] / ideal_level(1023) == pytest.approx(1 - 3 / gain, abs=2e-4)


def test_the_hold_loses_its_own_share_of_the_gain(tmp_path):
    gain, capacitor = 200.0, 1e-12
    # a plate as large as the capacitor doubles the loss, and the summing node's own charge cancels
    parameters = write(tmp_path, **linear_ota(gain), hold_cap=capacitor, hold_plate=capacitor, hold_node=0.5e-12)
    reads = settled(parameters, [1023, 0], tmp_path, words=60)
    for row, code in enumerate((1023, 0)):
        expected = held_level(finite_gain_level(code, gain), gain, capacitor, capacitor)
        assert reads[row] == pytest.approx([expected] * 2, abs=1e-3 * LSB)
    assert reads[0, 0] / finite_gain_level(1023, gain) == pytest.approx(1 - 2 / gain, abs=2e-4)


def test_the_hold_follows_its_charge_balance_from_hold_to_hold(tmp_path):
    gain, capacitor, plate, node = 1000.0, 1e-12, 0.1e-12, 0.4e-12
    ota = linear_ota(gain)
    words = np.concatenate((np.zeros(30, dtype=int), np.full(30, 1023), np.full(30, 300)))
    ideal = model.checked_run(write(tmp_path, "ideal.txt", **ota, hold_ota=0), words, tmp_path / "i")
    held = model.checked_run(write(tmp_path, "held.txt", **ota, hold_cap=capacitor, hold_plate=plate, hold_node=node),
                             words, tmp_path / "h")

    # the reads are the holds in turn; each starts from the summing node the previous one left
    expected, previous = [], 0.0
    for level in ideal.reshape(-1):
        previous = (level + node * previous / (capacitor * gain)) / (1 + (capacitor + plate + node) / (capacitor * gain))
        expected.append(previous)
    assert held.reshape(-1) == pytest.approx(np.array(expected), abs=1e-6 * LSB)
    assert np.max(np.abs(held - ideal)) > 0.5 * LSB


def test_an_unknown_hold_switch_stops_the_model(tmp_path):
    path = write(tmp_path)
    path.write_text(path.read_text().replace("hold_ota 0 1", "hold_ota 0 0.5"))
    with pytest.raises(MeasurementError):
        model.run(path, [0, 1, 2, 3, 4], tmp_path)


def test_an_ideal_hold_copy_changes_only_the_switch(tmp_path):
    path = write(tmp_path)
    copy = model.ideal_hold(path, tmp_path / "copy")
    assert copy.read_text() == path.read_text().replace("hold_ota 0 1", "hold_ota 0 0")
    copy.write_text(copy.read_text().replace("hold_ota 0 0\n", ""))
    with pytest.raises(MeasurementError):
        model.ideal_hold(copy, tmp_path / "again")


def test_gain_that_falls_at_full_swing_bows_the_transfer(tmp_path):
    output = np.linspace(-1, 1, 201)
    # 2000 near zero, a cubic error term of 0.6 mV at 0.6 V
    compressed = write(tmp_path, "compressed.txt", ota_points=201, ota_out=output,
                       ota_in=output / 2000 + 0.6e-3 * (output / 0.6) ** 3)
    linear = write(tmp_path, "linear.txt", ota_points=201, ota_out=output, ota_in=output / 2000)
    codes = np.arange(0, 1024, 62).tolist() + [1023]
    bow = settled(compressed, codes, tmp_path / "c").mean(axis=1)
    flat = settled(linear, codes, tmp_path / "l").mean(axis=1)
    line = np.polyfit([0, 1023], bow[[0, -1]], 1)
    bow_lsb = np.max(np.abs(bow - np.polyval(line, codes))) / LSB
    line = np.polyfit([0, 1023], flat[[0, -1]], 1)
    flat_lsb = np.max(np.abs(flat - np.polyval(line, codes))) / LSB
    assert flat_lsb < 0.01
    assert 0.3 < bow_lsb < 3


def test_incomplete_settling_delays_but_keeps_the_level(tmp_path):
    slow = write(tmp_path, residual=0.2)
    words = np.concatenate((np.zeros(40, dtype=int), np.full(60, 1023)))
    fast_reads = model.checked_run(None, words, tmp_path / "f")
    slow_reads = model.checked_run(slow, words, tmp_path / "s")
    assert slow_reads[-1, 0] == pytest.approx(fast_reads[-1, 0], abs=0.01 * LSB)
    assert abs(slow_reads[45, 0] - fast_reads[45, 0]) > 10 * LSB


# parameter file

@pytest.mark.parametrize("drop", ["loop", "node_n 10", "ota_in 1", "residual"])
def test_a_missing_parameter_stops_the_model(tmp_path, drop):
    path = write(tmp_path)
    lines = [line for line in path.read_text().split("\n") if not line.startswith(drop + " ")]
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError):
        model.run(path, [0, 1, 2, 3, 4], tmp_path)


@pytest.mark.parametrize("line", ["loop 0", "loop 0 abc", "spare 0 1.0", "node_p 11 1e-12", "node_p 3 1e-12",
                                  "loop 0 1e-13"])
def test_a_garbled_parameter_line_stops_the_model(tmp_path, line):
    path = write(tmp_path)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasurementError):
        model.run(path, [0, 1, 2, 3, 4], tmp_path)


def test_draws_change_the_nodes_and_a_missing_draw_fails(tmp_path):
    shift = np.zeros(22)
    shift[10] = 0.01 * 0.98e-12
    parameters = write(tmp_path, draws=2, mismatch_p=shift, mismatch_n=np.zeros(22))
    plain = settled(parameters, [512], tmp_path / "a", draw=1)
    moved = settled(parameters, [512], tmp_path / "b", draw=2)
    assert abs(moved[0, 0] - plain[0, 0]) > 1 * LSB
    with pytest.raises(MeasurementError):
        model.run(parameters, [0, 1, 2], tmp_path / "c", draw=3)


def test_words_out_of_range_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model.run(None, [0, 1024], tmp_path)
    with pytest.raises(MeasurementError):
        model.run(None, [], tmp_path)


# block figures

def test_corner_mim_reads_the_kit_expression(tmp_path):
    caps = tmp_path / "parameters_cap_high.spice"
    caps.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + x\n"
                    ".param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + y\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param corner_factor=1\n.include {caps}\n")
    ca, dw = model.corner_mim(header)
    assert ca == pytest.approx(2.23e-15, rel=1e-9, abs=0)
    assert dw == pytest.approx(0.245)
    header.write_text(f".param corner_factor=0\n.include {caps}\n")
    assert model.corner_mim(header) == pytest.approx((2e-15, 0.15), rel=1e-9, abs=0)
    header.write_text(".param corner_factor=1\n")
    with pytest.raises(MeasurementError):
        model.corner_mim(header)


def test_filter_capacitors_from_the_netlist():
    unit = 2e-15 * 10.96 ** 2
    bench_input, capacitors = model.filter_capacitors(networks.read(networks.schematic_text(), 2e-15, 0.15))
    expected = {"input_a": 2, "input_b": 2, "loop": 1, "integrator1": 11, "forward": 2, "damping": 2, "integrator2": 8}
    for name, units in expected.items():
        assert capacitors[name] == pytest.approx(units * unit, rel=1e-9, abs=0)
    assert capacitors["input_extra"] == pytest.approx(20e-15, rel=1e-9, abs=0)
    assert capacitors["summing1"] == pytest.approx(10e-15, rel=1e-9, abs=0)
    assert bench_input == pytest.approx(capacitors["input_a"] + capacitors["input_b"], rel=1e-9, abs=0)


def test_filter_capacitors_take_the_extracted_parasitics():
    text = networks.schematic_text().replace(".ends biquad_input", "c1 a_sum_p a_in_p 3f\nc2 a_in_p vss 2f\n.ends biquad_input")
    plain, _ = model.filter_capacitors(networks.read(networks.schematic_text(), 2e-15, 0.15))
    bench_input, capacitors = model.filter_capacitors(networks.read(text, 2e-15, 0.15))
    assert capacitors["input_a"] == pytest.approx(2 * 2e-15 * 10.96 ** 2 + 3e-15, rel=1e-9, abs=0)
    assert capacitors["input_extra"] == pytest.approx(22e-15, rel=1e-9, abs=0)
    assert bench_input == pytest.approx(plain + 5e-15, rel=1e-9, abs=0)


def test_ota_table_and_gain(tmp_path):
    path = tmp_path / "ota_dc.dat"
    target = np.linspace(-0.9, 0.9, 181)
    output = target * 0.999
    error = 1e-4 + output / 2000 + 1e-4 * output ** 3
    rows = [" ".join(f"{value:.9e}" for value in (t, 0.9 + o / 2, 0.9 - o / 2, 0.45 + e / 2, 0.45 - e / 2))
            for t, o, e in zip(target, output, error)]
    path.write_text("v-sweep v(outp) v(outn) v(inp) v(inn)\n" + "\n".join(rows) + "\n")
    found_output, found_error = model.ota_table(path)
    assert np.interp(0.0, found_output, found_error) == pytest.approx(0.0, abs=1e-12)
    gain = model.gains(found_output, found_error)
    assert gain[0.0] == pytest.approx(2000, rel=1e-3)
    assert gain[0.6] == pytest.approx(1 / (1 / 2000 + 3e-4 * 0.36), rel=1e-2)
    path.write_text("v-sweep v(outp) v(outn) v(inp) v(inn)\n" + "\n".join(rows[::-1]) + "\n")
    with pytest.raises(MeasurementError):
        model.ota_table(path)


def test_gain_survives_a_small_step_in_the_sweep():
    output = np.linspace(-0.9, 0.9, 361)
    error = output / 2000 + 1e-4 * output ** 3
    error[277:] += 80e-6
    gain = model.gains(output, error)
    assert gain[-0.6] == pytest.approx(1 / (1 / 2000 + 3e-4 * 0.36), rel=0.05)
    assert gain[0.0] > 1000


def test_a_falling_sweep_has_no_gain():
    output = np.linspace(-0.9, 0.9, 361)
    with pytest.raises(MeasurementError):
        model.gains(output, -output / 2000)


def test_settle_figures_are_read_once():
    text = "rising ...\nsettle_ns = 47.67\nleftover_ppm = 2.486E-05\ncm_mv = 2.449\n"
    assert model.settle_figures(text) == pytest.approx((47.67, 2.486e-5, 2.449), abs=0)
    assert model.settle_figures("cm_mv = -72.5\nleftover_ppm = 310\nsettle_ns = 246\n") == pytest.approx((246, 310, -72.5), abs=0)
    for text in ("nothing\n", "settle_ns = 47\ncm_mv = 2\n", "leftover_ppm = 3\ncm_mv = 2\n",
                 "settle_ns = 47\nleftover_ppm = 3\n",
                 "settle_ns = 47\nsettle_ns = 48\nleftover_ppm = 3\ncm_mv = 2\n",
                 "settle_ns = -3\nleftover_ppm = 3\ncm_mv = 2\n", "settle_ns = 47\nleftover_ppm = -1\ncm_mv = 2\n",
                 "settle_ns = 47\nleftover_ppm = x\ncm_mv = 2\n", "settle_ns = 47\nleftover_ppm = 3\ncm_mv = 250\n",
                 "settle_ns = 47\nleftover_ppm = 3\ncm_mv = nan\n"):
        with pytest.raises(MeasurementError):
            model.settle_figures(text)


# hold and OTA input

def test_hold_capacitors_from_the_netlist():
    text = networks.schematic_text()
    hold = model.hold_capacitors(networks.read(text, 2e-15, 0.15))
    assert hold["hold_cap"] == pytest.approx(2e-15 * 22.15 ** 2, rel=1e-9, abs=0)
    assert hold["hold_plate"] == 0
    assert hold["hold_node"] == pytest.approx(10e-15, rel=1e-9, abs=0)
    unequal = text.replace("xch2_p h2_sum_p h2_in_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
                           "xch2_p h2_sum_p h2_in_p sky130_fd_pr__cap_mim_m3_1 w=22 l=23")
    assert unequal != text
    with pytest.raises(MeasurementError):
        model.hold_capacitors(networks.read(unequal, 2e-15, 0.15))
    with pytest.raises(NetlistError):
        networks.read(text.replace(".subckt shbuf_network", ".subckt other_network"), 2e-15, 0.15)


OTA_TEXT = """.subckt ota vdd vss inp inn outp outn vcm ib fa fb fab fbb
xmi1 fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75
xmi1b fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=0.75
xmi2 fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=0.75
xcc1 inp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=384 l=2
.ends ota
"""


def test_input_devices_are_the_mosfets_on_the_inputs():
    devices = model.input_devices(".subckt other a b\nxmi9 a inp b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends other\n" + OTA_TEXT)
    assert devices == {"inp": [("xmi1", "sky130_fd_pr__pfet_01v8_lvt"), ("xmi1b", "sky130_fd_pr__pfet_01v8_lvt")],
                       "inn": [("xmi2", "sky130_fd_pr__pfet_01v8_lvt")]}
    with pytest.raises(MeasurementError):
        model.input_devices(OTA_TEXT.replace("xmi2 fold2 inn", "xmi2 fold2 inx"))
    with pytest.raises(MeasurementError):
        model.input_devices(OTA_TEXT.replace(".subckt ota", ".subckt ota2").replace(".ends ota", ".ends ota2"))


def test_input_capacitance_adds_the_devices_of_each_input():
    devices = model.input_devices(OTA_TEXT)
    log = "ota_input inp xmi1 1.2E-13\nota_input inp xmi1b 1.3e-13\nnoise\nota_input inn xmi2 2.6e-13\n"
    assert model.input_capacitance(log, devices) == pytest.approx({"inp": 2.5e-13, "inn": 2.6e-13}, rel=1e-9, abs=0)
    for broken in (log.replace("ota_input inp xmi1b 1.3e-13\n", ""),
                   log + "ota_input inn xmi2 2.6e-13\n",
                   log.replace("2.6e-13", "nan"),
                   log.replace("2.6e-13", "-2.6e-13"),
                   log.replace("2.6e-13", "2.6e-9")):
        with pytest.raises(MeasurementError):
            model.input_capacitance(broken, devices)


def test_the_sweep_deck_asks_for_each_input_device(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(OTA_TEXT)
    deck, record = model.ota_dc_deck(tmp_path, tmp_path / "header.spice", cells, 0.0724)
    text = (tmp_path / deck).read_text()
    assert ".param cm_offset = 0.0724" in text.split("\n")[:4]
    for name in ("xmi1", "xmi1b", "xmi2"):
        assert f"@m.xamp.{name}.msky130_fd_pr__pfet_01v8_lvt[cgg]" in text
    assert record == "ota_dc.dat" and "xmt" not in text.split(".control")[1]


def test_mismatch_draws_use_the_kit_sigma_and_fixed_seeds():
    first, sigma = model.mismatch_draws(2e-15, 0.15)
    second, _ = model.mismatch_draws(2e-15, 0.15)
    assert sigma == pytest.approx(4.7e-3 / 22.15)
    assert len(first) == 20
    assert np.array_equal(first[3]["p"], second[3]["p"])
    spread = np.concatenate([draw[side] for draw in first for side in "pn"]) / (2e-15 * 22.15 ** 2)
    assert np.std(spread) == pytest.approx(sigma, rel=0.2)


def test_transfer_reads_take_the_last_word_of_each_code():
    reads = np.zeros((len(model.transfer_words()), 2))
    last = model.LEAD + model.HOLD_WORDS * np.arange(1024) + model.HOLD_WORDS - 1 + schedule.LATENCY
    reads[last] = np.column_stack((np.arange(1024), np.arange(1024) + 0.5))
    values = model.transfer(reads)
    assert values == pytest.approx(np.arange(1024) + 0.25)
    assert transfer_lsb(values) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_gain_compression_shows_as_a_third_harmonic(tmp_path):
    output = np.linspace(-1, 1, 201)
    compressed = write(tmp_path, "compressed.txt", ota_points=201, ota_out=output,
                       ota_in=output / 2000 + 1.5e-3 * (output / 0.6) ** 3)
    plain, _, _ = model.sfdr_run(None, tmp_path / "ideal", None)
    value, spur, _ = model.sfdr_run(compressed, tmp_path / "compressed", None)
    assert spur == 63
    assert plain - value > 10
