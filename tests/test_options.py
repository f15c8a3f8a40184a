import pytest

from hemqad import options


LSB = 1e-3    # volts of the made-up chain's step


def write_runs(folder, corner, run, error, codes=(0, 511, 512, 1023), last="hold1_v"):
    """One-code run folders whose held means put code 511 `error` LSB off the endpoint line."""
    for code in codes:
        path = folder / "spec" / f"code_{run}" / f"{corner}_code_{code}.0"
        path.mkdir(parents=True)
        value = -0.5 + LSB * (code + (error if code == 511 else 0))
        path.joinpath("post.log").write_text(f"code = {code}\nhold0_v = {value:.9f}\n{last} = {value:.9f}\n")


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


def test_figures_are_joined_from_the_four_one_code_runs(tmp_path):
    write_runs(tmp_path / "chosen.tt", "tt", "chosen", 0.42)
    write_runs(tmp_path / "reference.tt", "tt", "reference", 0.40)
    write_runs(tmp_path / "chosen.ff_hot", "ff_hot", "chosen", 0.1)
    write_runs(tmp_path / "reference.ff_hot", "ff_hot", "reference", 0.1, last="hold1_v_missing")
    assert options.err_lsb(tmp_path / "chosen.tt", "tt", "chosen") == pytest.approx(0.42, abs=1e-5)
    assert options.err_lsb(tmp_path / "reference.ff_hot", "ff_hot", "reference") is None
    assert options.err_lsb(tmp_path / "chosen.ss_cold", "ss_cold", "chosen") is None
    assert options.err_lsb(tmp_path / "chosen.tt", "ff_hot", "chosen") is None
    assert options.main([str(tmp_path), "tt"]) == 0
    assert options.main([str(tmp_path), "tt", "ff_hot"]) == 1


def test_a_corner_short_of_a_code_gives_no_figure(tmp_path):
    write_runs(tmp_path / "chosen.tt", "tt", "chosen", 0.2, codes=(0, 511, 1023))
    assert options.err_lsb(tmp_path / "chosen.tt", "tt", "chosen") is None


def test_a_run_of_another_code_gives_no_figure(tmp_path):
    write_runs(tmp_path / "chosen.tt", "tt", "chosen", 0.2, codes=(0, 511, 513, 1023))
    assert options.err_lsb(tmp_path / "chosen.tt", "tt", "chosen") is None
