import pytest

from hemqad import options


def write_values(folder, corner, value, row="settled_error"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"settled_error_typical,{corner},{value},LSB,schematic\n"
        f"{row},{corner},{value},LSB,schematic\n"
        f"power,{corner},1.8,mW,schematic\n")


@pytest.mark.parametrize("chosen, reference", [(0.3, 0.2499), (0.2499, 0.3), (0.01, -0.0401)])
def test_a_difference_just_over_the_limit_fails_in_either_order(chosen, reference):
    _, problems = options.compare({"tt": chosen}, {"tt": reference}, corners=("tt",))
    assert len(problems) == 1 and "tt" in problems[0]


@pytest.mark.parametrize("chosen, reference", [(0.3, 0.2501), (0.2501, 0.3)])
def test_a_difference_just_under_the_limit_passes_in_either_order(chosen, reference):
    lines, problems = options.compare({"tt": chosen}, {"tt": reference}, corners=("tt",))
    assert problems == []
    assert "0.3000" in lines[1] and "0.2501" in lines[1]


def test_only_the_corner_that_differs_is_reported():
    chosen = {"tt": 0.10, "ss_cold": 0.20, "ff_hot": 0.30}
    reference = {"tt": 0.11, "ss_cold": 0.26, "ff_hot": 0.30}
    _, problems = options.compare(chosen, reference)
    assert [problem.split(":")[0] for problem in problems] == ["ss_cold"]


@pytest.mark.parametrize("missing", ["chosen", "reference"])
def test_a_missing_figure_fails(missing):
    figures = {"chosen": {"tt": 0.1, "ff_hot": 0.1}, "reference": {"tt": 0.1, "ff_hot": 0.1}}
    figures[missing]["ff_hot"] = None
    lines, problems = options.compare(figures["chosen"], figures["reference"], corners=("tt", "ff_hot"))
    assert problems == [f"ff_hot: no err_lsb from the {missing} run"]
    assert lines[2].split()[-1] == "-"


def test_figures_are_read_from_each_run_folder(tmp_path):
    for run, value in (("chosen", 0.42), ("reference", 0.40)):
        write_values(tmp_path / f"{run}.tt", "tt", value)
    write_values(tmp_path / "chosen.ff_hot", "ff_hot", 0.1)
    write_values(tmp_path / "reference.ff_hot", "ff_hot", "nan")
    assert options.err_lsb(tmp_path / "chosen.tt", "tt") == pytest.approx(0.42)
    assert options.err_lsb(tmp_path / "reference.ff_hot", "ff_hot") is None
    assert options.err_lsb(tmp_path / "chosen.ss_cold", "ss_cold") is None
    assert options.err_lsb(tmp_path / "chosen.tt", "ff_hot") is None
    assert options.main([str(tmp_path), "tt"]) == 0
    assert options.main([str(tmp_path), "tt", "ff_hot"]) == 1


def test_a_folder_without_the_row_gives_no_figure(tmp_path):
    write_values(tmp_path / "chosen.tt", "tt", 0.2, row="something_else")
    assert options.err_lsb(tmp_path / "chosen.tt", "tt") is None
