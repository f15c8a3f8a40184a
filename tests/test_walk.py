import numpy as np
import pytest

from hemqad import walk
from hemqad.linearity import MeasurementError

VDD = 1.8
US = 1e-6
QUARTER = 0.25 * US
STOP = 24 * US


def ramps(time, initial, changes):
    """A line that starts at a level (0, 1 or 0.5 for unknown) and ramps in 1 ns to each new one."""
    points_t, points_v = [0.0], [initial]
    for when, level in sorted(changes):
        points_t += [when, when + 1e-9]
        points_v += [points_v[-1], level]
    points_t.append(STOP)
    points_v.append(points_v[-1])
    return VDD * np.interp(time, points_t, points_v)


def ideal_changes(bit):
    load = (2 + 2 * bit) * US
    delay = bit * QUARTER + 2e-9
    return [(load + delay, 1), (load + US + delay, 0)]


def record(path, changes=None, words=None, release=1.125 * US, stop=STOP):
    """Write a walk in wrdata's layout; changes and words replace the ideal ones of some bits."""
    changes = changes or {}
    words = words or {}
    lines = {
        "vdd": (1, []),
        "clk1": (0, [(k * US, 1) for k in range(1, 24)] + [((k + 0.5) * US, 0) for k in range(24)]),
        "clk2": (0, [(k * US / 2, 1) for k in range(1, 48)] + [((k + 0.5) * US / 2, 0) for k in range(48)]),
        "rst_n": (0, [(release, 1)]),
    }
    for bit in range(walk.BITS):
        start = words.get(bit, 1.5 * US + 2 * bit * US)
        lines[f"d{bit}"] = (0, [(start, 1), (start + US, 0)])
        # unknown until the first falling clk2 edge resets the last stage
        lines[f"s{bit}"] = (0.5, [(0.25 * US + 2e-9, 0)] + changes.get(bit, ideal_changes(bit)))

    # 10 ns steps, with the ramps sampled finely as ngspice does at its breakpoints
    fine = [when + offset for _, edges in lines.values() for when, _ in edges for offset in (0, 0.5e-9, 1e-9)]
    time = np.union1d(np.arange(0, stop + 1e-12, 10e-9), fine)
    time = time[time <= stop]
    table = np.column_stack([column for name in walk.SIGNALS for column in (time, ramps(time, *lines[name]))])
    np.savetxt(path, table)
    return path


def quarters_of(path):
    return walk.measure(walk.read(path))


def test_right_walk_moves_each_bit_in_its_quarter(tmp_path):
    quarters = quarters_of(record(tmp_path / "walk.dat"))
    assert quarters == {bit: (bit, bit) for bit in range(walk.BITS)}
    assert walk.wrong_quarters(quarters) == 0


def test_late_rise_is_one_quarter_wrong(tmp_path):
    up, down = ideal_changes(3)
    quarters = quarters_of(record(tmp_path / "walk.dat", changes={3: [(up[0] + QUARTER, 1), down]}))
    assert quarters[3] == (4, 3)
    assert walk.wrong_quarters(quarters) == 1


def test_early_fall_is_one_quarter_wrong(tmp_path):
    up, down = ideal_changes(6)
    quarters = quarters_of(record(tmp_path / "walk.dat", changes={6: [up, (down[0] - QUARTER, 0)]}))
    assert quarters[6] == (6, 5)
    assert walk.wrong_quarters(quarters) == 1


def test_late_and_early_bits_both_count(tmp_path):
    late, early = ideal_changes(1), ideal_changes(8)
    changes = {1: [(late[0][0] + QUARTER, 1), (late[1][0] + QUARTER, 0)],
               8: [(early[0][0] - 2 * QUARTER, 1), early[1]]}
    quarters = quarters_of(record(tmp_path / "walk.dat", changes=changes))
    assert quarters[1] == (2, 2)
    assert quarters[8] == (6, 8)
    assert walk.wrong_quarters(quarters) == 3


def test_change_just_before_a_quarter_edge_stays_in_the_earlier_quarter(tmp_path):
    up, down = ideal_changes(2)
    edge = up[0] - 2e-9
    quarters = quarters_of(record(tmp_path / "walk.dat", changes={2: [(edge - 5e-9, 1), down]}))
    assert quarters[2] == (1, 2)


def test_bit_that_never_moves_fails(tmp_path):
    with pytest.raises(MeasurementError, match="s5 never moves"):
        quarters_of(record(tmp_path / "walk.dat", changes={5: []}))


def test_bit_that_moves_too_often_fails(tmp_path):
    up, down = ideal_changes(2)
    extra = [(up[0] + 2 * US, 1), (up[0] + 3 * US, 0)]
    with pytest.raises(MeasurementError, match="s2 changes 4 times"):
        quarters_of(record(tmp_path / "walk.dat", changes={2: [up, down] + extra}))


def test_unknown_output_fails(tmp_path):
    up, down = ideal_changes(4)
    with pytest.raises(MeasurementError, match="s4: between levels"):
        quarters_of(record(tmp_path / "walk.dat", changes={4: [(up[0], 0.5), down]}))


def test_word_with_two_bits_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not bit 7 alone"):
        quarters_of(record(tmp_path / "walk.dat", words={8: 15.5 * US}))


def test_reset_on_a_clock_edge_fails(tmp_path):
    with pytest.raises(MeasurementError, match="released on a clock edge"):
        quarters_of(record(tmp_path / "walk.dat", release=1 * US))


def test_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="bit 9"):
        quarters_of(record(tmp_path / "walk.dat", stop=20.2 * US))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        walk.read(tmp_path / "absent.dat")


def test_garbled_file_fails(tmp_path):
    path = record(tmp_path / "walk.dat")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        walk.read(path)


def test_main_prints_the_figure_and_exits_by_it(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    record(tmp_path / "seq_walk.dat")
    walk.main()
    assert "wrong_quarters = 0" in capsys.readouterr().out

    up, down = ideal_changes(0)
    record(tmp_path / "seq_walk.dat", changes={0: [(up[0] + QUARTER, 1), down]})
    with pytest.raises(SystemExit) as stop:
        walk.main()
    assert stop.value.code != 0
    assert "wrong_quarters = 1" in capsys.readouterr().out


def test_main_fails_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        walk.main()
    assert "no such file" in str(stop.value.code)
