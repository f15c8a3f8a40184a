import shutil
from pathlib import Path

import pytest

from hemqad import sequencer
from hemqad.linearity import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

GOOD = """seq_tb: 0 failures in 103968 checks
"""
FAILING = """seq_tb: 6125 ns: s[3] is 1 in quarter 24, bit 3 of word 5 is 0
seq_tb: 6250 ns: s[3] changes 0.000 ns into quarter 25, which is q1
seq_tb: further failures are counted, not printed
seq_tb: 11860 failures in 103968 checks
"""


def test_good_log():
    assert sequencer.result("seq_tb", GOOD) == (0, 103968)


def test_log_with_failures():
    assert sequencer.result("seq_tb", FAILING) == (11860, 103968)


def test_reset_log():
    assert sequencer.result("seq_reset", "seq_reset: 0 ns: 2 unknown bits\nseq_reset: 6 unknowns in 502 samples\n") == (6, 502)


@pytest.mark.parametrize("text", [
    "",
    "seq_tb: 6125 ns: s[3] is 1 in quarter 24, bit 3 of word 5 is 0\n",
    GOOD + "tb/seq_tb.sv:70: $finish called at 4000000000 (1ps)\n",
    "seq_reset: 0 unknowns in 502 samples\n",
])
def test_missing_final_line_fails(text):
    with pytest.raises(MeasurementError, match="final line"):
        sequencer.result("seq_tb", text)


@pytest.mark.parametrize("line", [
    "seq_tb: 12 failure in 500 checks",
    "seq_tb: -1 failures in 500 checks",
    "seq_tb: 12 failures in 500 checks and more",
    "seq_tb: failures in 500 checks",
    "seq_tb: 12 unknowns in 500 samples",
])
def test_garbled_final_line_fails(line):
    with pytest.raises(MeasurementError, match="garbled"):
        sequencer.result("seq_tb", line + "\n")


def test_fatal_fails():
    text = "FATAL: tb/seq_tb.sv:40: lost the clock\n       Time: 0  Scope: seq_tb\n" + GOOD
    with pytest.raises(MeasurementError, match="FATAL"):
        sequencer.result("seq_tb", text)


def test_no_check_fails():
    with pytest.raises(MeasurementError, match="no check"):
        sequencer.result("seq_tb", "seq_tb: 0 failures in 0 checks\n")


# reset test in Icarus, on the RTL and on copies of it

def copy_tree(tmp_path, change=None):
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    if change:
        path = tmp_path / "rtl" / "qdac_seq.sv"
        old, new = change
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new))
    return tmp_path


def test_reset_test_passes_the_rtl(tmp_path):
    text = sequencer.run("seq_reset", ROOT, tmp_path / "run")
    unknowns, samples = sequencer.result("seq_reset", text)
    assert unknowns == 0
    assert samples > 400


def test_reset_test_finds_a_stage_without_reset(tmp_path):
    root = copy_tree(tmp_path, ("always_ff @(posedge clk2 or negedge rst_n)\n          if (!rst_n) stage[Periods + j] <= 1'b0;\n          else ",
                                "always_ff @(posedge clk2)\n          "))
    unknowns, _ = sequencer.result("seq_reset", sequencer.run("seq_reset", root, tmp_path / "run"))
    assert unknowns > 0


def test_compile_error_fails(tmp_path):
    root = copy_tree(tmp_path, ("assign s[k] = stage[Periods + Quarters];", "assign s[k] = stage[Periods + Quarters]"))
    with pytest.raises(MeasurementError, match="iverilog exited"):
        sequencer.run("seq_reset", root, tmp_path / "run")


def test_fatal_in_simulation_fails(tmp_path):
    root = copy_tree(tmp_path)
    bench = root / "tb" / "seq_reset.sv"
    bench.write_text(bench.read_text().replace("    watching = 1'b0;\n", "    $fatal(1, \"stopped\");\n"))
    with pytest.raises(MeasurementError, match="vvp exited"):
        sequencer.run("seq_reset", root, tmp_path / "run")


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        sequencer.run("seq_tb", tmp_path, tmp_path / "run")
