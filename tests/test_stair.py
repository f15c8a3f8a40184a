import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from records import LSB, run_bench_command, synthetic, write_wrdata

from hemqad import chain, schedule, stair, stair_bench, stimulus
from hemqad.linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def write_runs(folder, skip=(), **settings):
    """Four synthetic run records; settings maps a run to the synthetic() keywords of that run."""
    for run, codes in enumerate(schedule.STAIR_RUNS):
        if run in skip:
            continue
        (folder / f"run{run}").mkdir(parents=True, exist_ok=True)
        data = synthetic(codes, schedule.stair_samples(codes), step=10e-9, **settings.get(f"run{run}", {}))
        write_wrdata(folder / f"run{run}" / "stair.dat", data)


# schedule and stimulus

def test_runs_are_the_sixteen_codes_in_groups_of_four():
    assert schedule.STAIR_RUNS == ((0, 68, 136, 205), (273, 341, 409, 477),
                                   (546, 614, 682, 750), (818, 887, 955, 1023))


def test_the_first_code_of_a_run_is_held_eight_words_longer():
    assert schedule.stair_samples((273, 341, 409, 477)) == (40, 32, 32, 32)
    points = schedule.data_pwl((273, 341, 409, 477), schedule.stair_samples((273, 341, 409, 477)), bit=2, vhigh="1")
    times = [float(value) for value in points.split()[0::2]]
    # 273 has bit 2 clear and 341 sets it
    assert times[1] == pytest.approx(schedule.START + 40 * schedule.PERIOD - schedule.PERIOD / 2)
    assert schedule.stop_time((273, 341, 409, 477), (40, 32, 32, 32)) == pytest.approx(151e-6)


def test_stair_deck_stops_where_the_schedule_does():
    deck = (ROOT / "benches" / "stair.sp").read_text()
    stop = re.search(r"(?m)^\.tran\s+\S+\s+(\d+)u\b", deck)
    assert stop and float(stop[1]) * 1e-6 == pytest.approx(schedule.stop_time(
        schedule.STAIR_RUNS[0], schedule.stair_samples(schedule.STAIR_RUNS[0])))


def test_stair_data_holds_one_subcircuit_for_each_run():
    text = stimulus.text("stair")
    assert re.findall(r"(?m)^\.subckt (stair_run\d) d0 d1 d2 d3 d4 d5 d6 d7 d8 d9$", text) == [
        f"stair_run{run}" for run in range(4)]
    assert text.count(".ends") == 4


# reading four records

def test_four_ideal_records_read_sixteen_codes_on_the_line(tmp_path):
    write_runs(tmp_path)
    codes, means = stair.read_runs(tmp_path)
    assert list(codes) == list(schedule.STAIR)
    error, line = chain.worst_error(codes, means)
    assert error == pytest.approx(0, abs=1e-6)
    assert line[0] == pytest.approx(LSB)


def test_an_error_in_a_middle_run_is_found_with_its_size(tmp_path):
    write_runs(tmp_path, run2={"errors": {682: -0.6}})
    error, _ = chain.worst_error(*stair.read_runs(tmp_path))
    assert error == pytest.approx(0.6, rel=1e-3)


def test_one_endpoint_line_spans_the_four_runs(tmp_path):
    # an offset of a whole middle run is an error against the line through codes 0 and 1023,
    # though a line of that run alone would hide it
    write_runs(tmp_path, run1={"offset": 0.7})
    codes, means = stair.read_runs(tmp_path)
    errors = chain.errors_lsb(codes, means.mean(axis=0))
    assert errors[4:8] == pytest.approx([0.7] * 4, rel=1e-3)
    assert np.abs(np.delete(errors, range(4, 8))).max() == pytest.approx(0, abs=1e-6)


def test_the_first_code_is_read_only_in_its_last_words(tmp_path):
    # The first code of each run reads as code 0 for its first 30 words, which the last 10 reads
    # of a 40-word block just miss. One word more spoils one read in ten, worst for code 818.
    write_runs(tmp_path, **{f"run{run}": {"late": 30} for run in range(4)})
    error, _ = chain.worst_error(*stair.read_runs(tmp_path))
    assert error == pytest.approx(0, abs=1e-6)

    write_runs(tmp_path, **{f"run{run}": {"late": 31} for run in range(1, 4)})
    error, _ = chain.worst_error(*stair.read_runs(tmp_path))
    assert error == pytest.approx(818 / 10, rel=1e-3)


def test_ripple_of_a_run_is_found_in_both_orders(tmp_path):
    for gains in ((1.0, 1.002), (1.002, 1.0)):
        write_runs(tmp_path, run3={"hold_gain": gains})
        codes, means = stair.read_runs(tmp_path)
        error, line = chain.worst_error(codes, means)
        assert chain.ripple_lsb(means, line) == pytest.approx(0.002 * 1023 / 2 * LSB / line[0], rel=1e-3)


def test_a_missing_run_fails(tmp_path):
    write_runs(tmp_path, skip=(2,))
    with pytest.raises(MeasurementError, match="run2"):
        stair.read_runs(tmp_path)


def test_a_run_cut_short_fails(tmp_path):
    write_runs(tmp_path)
    path = tmp_path / "run1" / "stair.dat"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError, match="outside the record"):
        stair.read_runs(tmp_path)


# the command, with a stand-in for ngspice

FAKE_NGSPICE = """#!{python}
import re, shutil, sys
from pathlib import Path
run = int(re.search(r"stair_run(\\d)", Path("run.sp").read_text())[1])
source = Path({data!r}) / f"run{{run}}" / "stair.dat"
print("Circuit: fake")
if run == {broken}:
    print("Error: fake failure")
    sys.exit({code})
shutil.copy(source, "stair.dat")
"""


def run_command(tmp_path, broken=-1, code=1):
    data = tmp_path / "data"
    write_runs(data, run2={"errors": {614: 0.4}})
    fake = FAKE_NGSPICE.format(python=sys.executable, data=str(data), broken=broken, code=code)
    return run_bench_command(tmp_path, fake, ["hemqad.stair_bench", "--jobs", "2"])


def test_the_command_prints_the_figures_of_four_runs(tmp_path):
    done = run_command(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(re.search(r"(?m)^err_lsb = (\S+)$", done.stdout)[1]) == pytest.approx(0.4, rel=1e-3)
    assert re.search(r"(?m)^ripple_lsb = \S+$", done.stdout)
    deck = (tmp_path / "out" / "run3" / "run.sp").read_text()
    assert "stair_run3\n" in deck and str(tmp_path / "cells.spice") in deck and "$ROOT" not in deck


@pytest.mark.parametrize("code", [0, 1])
def test_the_command_fails_when_a_run_fails(tmp_path, code):
    done = run_command(tmp_path, broken=1, code=code)
    assert done.returncode != 0
    assert "run 1" in done.stderr
    assert "err_lsb" not in done.stdout


def test_the_command_needs_signoff_to_name_its_files(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "hemqad.stair_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_run_decks_have_the_project_files_read_in():
    lines = stair_bench.flatten(ROOT / "benches" / "stair.sp")
    text = "\n".join(lines)
    assert "$ROOT" not in text
    assert not [line for line in lines if re.match(r"(?i)\s*\.include\s+\S*" + re.escape(str(ROOT)), line)]
    assert ".subckt stair_run0" in text and ".subckt hemqad" in text


# plot

def test_the_plot_is_small_and_names_its_source(tmp_path):
    from PIL import Image

    from hemqad import stair_plot

    write_runs(tmp_path / "tt", run1={"errors": {341: 0.5}})
    output = tmp_path / "stair.png"
    stair_plot.plot(tmp_path / "tt", output, "schematic, tt")
    assert Image.open(output).size == (700, 450)
    assert output.stat().st_size < 100_000


def test_no_plot_without_every_run(tmp_path):
    from hemqad import stair_plot

    write_runs(tmp_path / "tt", skip=(3,))
    with pytest.raises(MeasurementError):
        stair_plot.plot(tmp_path / "tt", tmp_path / "stair.png", "schematic, tt")
    assert not (tmp_path / "stair.png").exists()


# run logs

@pytest.mark.parametrize("line", [
    "./cosim0: Unable to open input file.",
    "Instance: a.xdut.aseq   Message: Warning: mismatched XSPICE/co-simulator input counts: 13/0.",
])
def test_a_sequencer_that_did_not_load_fails_the_run(tmp_path, line):
    (tmp_path / "run.log").write_text(f"Circuit: HEMQAD\n{line}\nNo. of Data Rows : 23707\n")
    (tmp_path / "stair.dat").write_text("0 0\n")
    assert stair_bench.failures(tmp_path, 0, "stair.dat") == [line]


def test_a_clean_log_has_no_failures(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: HEMQAD\nNo. of Data Rows : 23707\n")
    (tmp_path / "stair.dat").write_text("0 0\n")
    assert stair_bench.failures(tmp_path, 0, "stair.dat") == []
