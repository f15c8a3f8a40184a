import numpy as np
import pytest
from records import LSB, synthetic, write_wrdata

from hemqad import chain, codes, schedule, startup
from hemqad.linearity import MeasurementError

CODES = schedule.CODES
SAMPLES = schedule.CODES_SAMPLES
RELEASE = 8.126e-6
DECK = "vrst rst_src 0 pwl(0 0 8.125u 0 8.126u {vdd})\nrrst rst_src rst_n 50\n"


def disturbed(error_lsb, begin, end):
    """The ideal record with error_lsb added to the output between two instants after START."""
    data = synthetic(CODES, SAMPLES)
    window = (data["time"] >= schedule.START + begin) & (data["time"] < schedule.START + end)
    data["outp"] = data["outp"] + np.where(window, error_lsb * LSB, 0.0)
    return data


def figure(data):
    means = chain.held_means(data, CODES, SAMPLES)
    _, line = chain.worst_error(CODES, means)
    return startup.start_us(data, means, line, RELEASE)


def test_settled_from_the_first_read():
    first = schedule.LATENCY * schedule.PERIOD + schedule.READS[0]
    assert figure(synthetic(CODES, SAMPLES)) == pytest.approx((schedule.START + first - RELEASE) * 1e6)
    assert figure(synthetic(CODES, SAMPLES)) == pytest.approx(6.574)


def test_start_is_the_read_after_the_last_one_off():
    # off until 20.9 us into the bench: the last read off is hold 0 at 20.7 us, the next is hold 1 at 21.2 us
    assert figure(disturbed(3.0, 0, 20.9e-6)) == pytest.approx(10 + 21.2 - 8.126)


@pytest.mark.parametrize("late, expected", [(30.2e-6, 10 + 30.7 - 8.126), (30.7e-6, 10 + 31.2 - 8.126)])
def test_a_late_excursion_counts_in_either_hold(late, expected):
    assert figure(disturbed(1.0, late - 0.1e-6, late + 0.1e-6)) == pytest.approx(expected)


def test_half_an_lsb_is_the_edge():
    inside = figure(disturbed(0.4, 0, 30.9e-6))
    outside = figure(disturbed(0.6, 0, 30.9e-6))
    assert inside == pytest.approx(6.574)
    assert outside == pytest.approx(10 + 31.2 - 8.126)


def test_negative_errors_count():
    assert figure(disturbed(-3.0, 0, 20.9e-6)) == pytest.approx(10 + 21.2 - 8.126)


def test_a_code_that_drifts_to_its_last_read_fails():
    data = synthetic(CODES, SAMPLES)
    drift = np.clip(data["time"] - schedule.START - 30e-6, 0, None) / schedule.PERIOD
    data["outp"] = data["outp"] + drift * LSB
    with pytest.raises(MeasurementError, match="still"):
        figure(data)


@pytest.mark.parametrize("node", startup.FILTER_SIGNALS)
def test_filter_peak_is_the_highest_node(node):
    time = np.linspace(0, 1e-6, 11)
    data = {name: np.full_like(time, 0.9) for name in startup.FILTER_SIGNALS}
    data["time"] = time
    data[node] = np.where(time > 0.5e-6, 1.77, 0.3)
    others = [name for name in startup.FILTER_SIGNALS if name != node]
    data[others[0]] = np.full_like(time, 1.2)
    assert startup.filter_peak_v(data) == pytest.approx(1.77)


def test_release_comes_from_the_deck(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n" + DECK)
    assert startup.release_time(deck) == pytest.approx(RELEASE)
    deck.write_text("title\nVRST rst_src 0 PWL(0 0 2u 0 2.5u 1.8 9u 1.8)\n")
    assert startup.release_time(deck) == pytest.approx(2.5e-6)


@pytest.mark.parametrize("text", [
    "title\n",
    "title\n" + DECK + DECK,
    "title\nvrst rst_src 0 pwl(0 0 8.125u 0)\n",
    "title\nvrst rst_src 0 pwl(0 0 8u 1.8 9u 0)\n",
    "title\nvrst rst_src 0 pwl(0 1.8 8u 1.8)\n",
    "title\nvrst rst_src 0 pwl(0 0 8.1x 0 late 1.8)\n",
])
def test_a_deck_without_one_clean_release_fails(tmp_path, text):
    deck = tmp_path / "run.sp"
    deck.write_text(text)
    with pytest.raises(MeasurementError):
        startup.release_time(deck)
    with pytest.raises(MeasurementError, match="no such file"):
        startup.release_time(tmp_path / "absent.sp")


def sequencer(release=RELEASE, stuck=None, step=1e-9, stop=20e-6, supply=1.8):
    """s[9:0] as the chain's bridges give them: 0 while reset is held, then code 1023 loaded on the
    first rising clk1 edge after release, bit k one quarter later than bit k - 1. stuck maps a bit
    to (level, begin, end), a level forced over that time."""
    time = np.arange(0, stop, step)
    load = np.ceil(release / schedule.PERIOD) * schedule.PERIOD
    data = {"time": time, "vdd": np.minimum(time / schedule.RAMP, 1.0) * supply}
    for bit in range(10):
        data[f"s{bit}"] = np.where(time >= load + bit * schedule.PERIOD / 4, data["vdd"], 0.0)
    for bit, (level, begin, end) in (stuck or {}).items():
        window = (time >= begin) & (time < end)
        data[f"s{bit}"] = np.where(window, level * data["vdd"], data[f"s{bit}"])
    return data


def reset_figures(data, release=RELEASE):
    instants, levels = startup.sequencer_reads(data, release)
    return startup.reset_s_high(instants, levels, release), startup.s_unknown(levels)


def test_a_clean_reset_reads_nothing():
    assert reset_figures(sequencer()) == (0, 0)


def test_a_bit_that_leaves_reset_early_is_counted():
    # s3 high from 6 us to release: reads at 6.125 us and every 250 ns to 8.125 us, nine of them
    assert reset_figures(sequencer(stuck={3: (1.0, 6e-6, RELEASE)})) == (9, 0)


def test_reads_before_the_supply_is_up_are_left_out():
    assert reset_figures(sequencer(stuck={3: (1.0, 0, 5e-6)})) == (0, 0)


@pytest.mark.parametrize("bit, begin, end, expected", [(0, 6e-6, 7e-6, (4, 4)), (9, 12e-6, 13e-6, (0, 4))])
def test_half_the_supply_is_unknown(bit, begin, end, expected):
    assert reset_figures(sequencer(stuck={bit: (0.5, begin, end)})) == expected


def test_a_level_near_a_rail_is_known():
    assert reset_figures(sequencer(stuck={2: (0.2, 6e-6, 7e-6), 7: (0.8, 12e-6, 13e-6)})) == (0, 0)


def test_a_late_release_shows_in_the_reads():
    # released at 12.126 us, so the 1023 of a sequencer that left reset at 8.126 us is early
    early = sequencer()
    assert reset_figures(early, release=12.126e-6)[0] > 0
    assert reset_figures(sequencer(release=12.126e-6), release=12.126e-6) == (0, 0)


@pytest.mark.parametrize("release, match", [(4e-6, "between"), (30e-6, "after")])
def test_a_record_that_misses_the_release_fails(release, match):
    with pytest.raises(MeasurementError, match=match):
        startup.sequencer_reads(sequencer(), release)


def test_a_dead_supply_fails():
    data = sequencer()
    data["vdd"] = np.where(data["time"] > 9e-6, 0.0, data["vdd"])
    with pytest.raises(MeasurementError, match="supply"):
        startup.sequencer_reads(data, RELEASE)


def bench_folder(folder, with_filter=True, with_sequencer=True):
    data = disturbed(3.0, 0, 20.9e-6)
    write_wrdata(folder / "codes.dat", data)
    (folder / "run.sp").write_text("title\n" + DECK)
    if with_filter:
        nodes = {name: np.full_like(data["time"], 0.9) for name in startup.FILTER_SIGNALS}
        nodes["v1n"] = np.where(data["time"] < 3e-6, 1.5, 0.9)
        write_wrdata(folder / "filter.dat", {"time": data["time"], **nodes}, startup.FILTER_SIGNALS)
    if with_sequencer:
        write_wrdata(folder / "sequencer.dat", sequencer(step=5e-9, stop=data["time"][-1]),
                     startup.SEQUENCER_SIGNALS)
    return folder


def test_codes_post_prints_the_start_up_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path)))
    codes.main()
    lines = capsys.readouterr().out.splitlines()
    assert "start_us = 23.074" in lines
    assert "filter_peak_v = 1.5000" in lines
    assert "reset_s_high = 0" in lines
    assert "s_unknown = 0" in lines
    assert any(line.startswith("out_cm_v = ") for line in lines)


def test_codes_post_fails_without_filter_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path, with_filter=False)))
    with pytest.raises(MeasurementError, match="filter.dat"):
        codes.main()


def test_codes_post_fails_without_sequencer_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(bench_folder(tmp_path, with_sequencer=False)))
    with pytest.raises(MeasurementError, match="sequencer.dat"):
        codes.main()


def test_garbled_filter_data_fails(tmp_path):
    folder = bench_folder(tmp_path)
    path = folder / "filter.dat"
    path.write_text(path.read_text() + "1e-6 0.9 oops\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        startup.load_filter(folder)
