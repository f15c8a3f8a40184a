import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from records import LSB, run_bench_command, synthetic, write_wrdata

from hemqad import bow, chain, schedule
from hemqad.linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def write_runs(folder, skip=(), **settings):
    """Two synthetic run records; settings maps a run to the synthetic() keywords of that run."""
    for run, codes in enumerate(bow.RUNS):
        if run in skip:
            continue
        (folder / f"run{run}").mkdir(parents=True, exist_ok=True)
        data = synthetic(codes, bow.WORDS[run], step=10e-9, **settings.get(f"run{run}", {}))
        write_wrdata(folder / f"run{run}" / bow.RECORD, data)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# schedule

def test_runs_hold_both_end_codes_and_both_quarter_codes():
    assert sorted(code for codes in bow.RUNS for code in codes) == [0, 256, 767, 1023]
    assert bow.RUNS[0][0] == 0 and bow.RUNS[1][0] == 1023


def test_runs_fit_the_time_of_a_ci_run():
    for run in range(len(bow.RUNS)):
        assert bow.stop_time(run) <= 100e-6
    assert bow.stop_time(1) == pytest.approx(schedule.START + (44 + 40 + schedule.LATENCY + 1) * schedule.PERIOD)


def test_each_code_is_read_after_the_filter_has_settled():
    # The reads start this many words after each word change: 34 after a step from the reset
    # code, 30 after a step of 256 codes.
    for words in bow.WORDS:
        assert words[0] - schedule.AVERAGED >= 30
        assert words[1] - schedule.AVERAGED >= 30
    assert bow.WORDS[1][0] - schedule.AVERAGED >= 34


def test_deck_stops_where_the_schedule_does(tmp_path):
    bow.write_deck(tmp_path, 1, tmp_path / "header.spice", tmp_path / "cells.spice")
    deck = (tmp_path / "run.sp").read_text()
    stop = re.search(r"(?m)^\.param stop_time=(\S+)$", deck)
    assert stop and float(stop[1]) == pytest.approx(bow.stop_time(1))
    assert re.search(r"(?m)^\.tran 2n \{stop_time\} 0 \{tran_step\}$", deck)
    assert "$ROOT" not in deck and ".subckt hemqad" in deck
    # 1023 from the start, 767 (bit 8 falls) 44 words later
    bit8 = re.search(r"(?m)^vd8 dsrc8 0 pwl\((.*)\)$", deck)[1].split()
    assert float(bit8[4]) == pytest.approx(schedule.START + 44 * schedule.PERIOD - schedule.PERIOD / 2)


# figures from two records

def test_ideal_records_lie_on_the_line(tmp_path):
    write_runs(tmp_path)
    codes, means = bow.read_runs(tmp_path)
    assert sorted(codes) == [0, 256, 767, 1023]
    error, line = chain.worst_error(codes, means)
    assert error == pytest.approx(0, abs=1e-6)
    assert line[0] == pytest.approx(LSB)


def test_a_known_bow_is_measured_with_its_size(tmp_path, capsys):
    write_runs(tmp_path, run0={"errors": {256: -0.86}}, run1={"errors": {767: 0.86}})
    bow.report(tmp_path)
    printed = capsys.readouterr().out
    assert figures(printed)["err_lsb"] == pytest.approx(0.86, rel=2e-3)
    assert re.search(r"256: -0\.86\d\d 767: \+0\.86\d\d", printed)


@pytest.mark.parametrize("quarter, three_quarters, worst", [(-0.3, 0.9, 0.9), (0.9, -0.3, 0.9)])
def test_the_worst_code_is_found_in_both_orders(tmp_path, quarter, three_quarters, worst):
    write_runs(tmp_path, run0={"errors": {256: quarter}}, run1={"errors": {767: three_quarters}})
    error, _ = chain.worst_error(*bow.read_runs(tmp_path))
    assert error == pytest.approx(worst, rel=2e-3)


def test_an_end_code_off_its_place_tilts_the_line(tmp_path):
    # 1023 read 2 LSB high makes the line steeper, so 767 reads about 1.5 LSB low
    write_runs(tmp_path, run1={"errors": {1023: 2.0}})
    codes, means = bow.read_runs(tmp_path)
    errors = dict(zip(codes, chain.errors_lsb(codes, means.mean(axis=0))))
    assert errors[767] == pytest.approx(-2.0 * 767 / 1023, rel=5e-3)
    assert errors[256] == pytest.approx(-2.0 * 256 / 1023, rel=5e-3)


def test_a_missing_run_fails(tmp_path):
    write_runs(tmp_path, skip=(1,))
    with pytest.raises(MeasurementError, match="run1"):
        bow.read_runs(tmp_path)


def test_a_record_cut_short_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "run0" / bow.RECORD
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError, match="outside the record"):
        bow.read_runs(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "run1" / bow.RECORD
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="unreadable"):
        bow.read_runs(tmp_path)


# the command, with a stand-in for ngspice

FAKE_NGSPICE = """#!{python}
import re, shutil, sys
from pathlib import Path
run = int(re.search(r"\\(run (\\d):", Path("run.sp").read_text())[1])
print("Circuit: fake")
if run == {broken}:
    print("Error: fake failure")
    sys.exit({code})
shutil.copy(Path({data!r}) / f"run{{run}}" / "bow.dat", "bow.dat")
"""


def run_command(tmp_path, broken=-1, code=1):
    data = tmp_path / "data"
    write_runs(data, run0={"errors": {256: -0.4}}, run1={"errors": {767: 0.4}})
    fake = FAKE_NGSPICE.format(python=sys.executable, data=str(data), broken=broken, code=code)
    return run_bench_command(tmp_path, fake, ["hemqad.bow"])


def test_the_command_prints_the_figures_of_both_runs(tmp_path):
    done = run_command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["err_lsb"] == pytest.approx(0.4, rel=2e-3)
    assert "ripple_lsb" in figures(done.stdout)


@pytest.mark.parametrize("code", [0, 1])
def test_the_command_fails_when_a_run_fails(tmp_path, code):
    done = run_command(tmp_path, broken=0, code=code)
    assert done.returncode != 0
    assert "run 0" in done.stderr
    assert "err_lsb" not in done.stdout


def test_the_command_needs_signoff_to_name_its_files():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "hemqad.bow"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
