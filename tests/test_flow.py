import json
from pathlib import Path

import pytest

from hemqad import flow
from hemqad.linearity import MeasurementError

# the final report of a flow run of the sequencer, cut after its hold paths
FINISH = (Path(__file__).parent / "cases" / "flow_finish.rpt").read_text()
FINISH_METRICS = {"finish__timing__setup__ws": 124.613, "finish__timing__hold__ws": 0.19655}

VIOLATION = """violation type: Short
	srcs: net12 net13
	bbox = ( 20.1, 30.2 ) - ( 20.4, 30.6 ) on Layer met1
"""

REPORT_LOG = """read_liberty -corner slow /pdk/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast /pdk/sky130_fd_sc_hd__ff_n40C_1v95.lib
"""
FINAL_SDC = """create_clock -name clk1 -period 1000.0000 [get_ports {clk1}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def report(setup, holds):
    """A final report with its worst setup slack and one hold path of each slack."""
    paths = "".join(f"Startpoint: a{index}\nPath Type: min\n{slack:10.2f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})\n\n"
                    for index, slack in enumerate(holds))
    return ("\n" + "=" * 74 + "\nfinish report_worst_slack\n" + "-" * 74 + f"\nworst slack max {setup:.2f}\n\n"
            + "=" * 74 + "\nfinish report_checks -path_delay min\n" + "-" * 74 + "\n" + paths)


def test_slacks_of_a_flow_run():
    setup, hold = flow.worst_slacks(FINISH, FINISH_METRICS)
    assert setup == pytest.approx(124.613)
    assert hold == pytest.approx(0.19655)


@pytest.mark.parametrize("holds", [(0.35, -0.08, 1.20), (1.20, -0.08, 0.35), (-0.08, 0.35)])
def test_worst_hold_in_any_order(holds):
    setup, hold = flow.worst_slacks(report(2.5, holds), {"finish__timing__setup__ws": 2.5, "finish__timing__hold__ws": -0.08})
    assert (setup, hold) == (2.5, -0.08)


@pytest.mark.parametrize("metrics", [
    {"finish__timing__setup__ws": 124.613, "finish__timing__hold__ws": 0.3931},      # hold doubled
    {"finish__timing__setup__ws": -124.613, "finish__timing__hold__ws": 0.19655},    # setup's sign
    {"finish__timing__setup__ws": 124.613, "finish__timing__hold__ws": 0.56},        # a better hold path
])
def test_report_and_metrics_must_agree(metrics):
    with pytest.raises(MeasurementError, match="slack"):
        flow.worst_slacks(FINISH, metrics)


@pytest.mark.parametrize("text", [
    "",
    FINISH.replace("finish report_worst_slack", "finish report_worst"),
    FINISH.replace("finish report_checks -path_delay min", "finish report_checks"),
    FINISH.replace("worst slack max 124.61", "worst slack max n/a"),
    FINISH.replace("slack (MET)", "slack"),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(MeasurementError):
        flow.worst_slacks(text, FINISH_METRICS)


@pytest.mark.parametrize("metrics", [{}, {"finish__timing__setup__ws": 124.613}, {**FINISH_METRICS, "finish__timing__hold__ws": "0.19655"}])
def test_missing_metric_fails(metrics):
    with pytest.raises(MeasurementError, match="no number"):
        flow.worst_slacks(FINISH, metrics)


def test_route_violations():
    assert flow.route_violations("", {"detailedroute__route__drc_errors": 0}) == 0
    assert flow.route_violations(VIOLATION * 2, {"detailedroute__route__drc_errors": 2}) == 2


@pytest.mark.parametrize("text, metrics", [
    (VIOLATION, {"detailedroute__route__drc_errors": 0}),
    ("", {"detailedroute__route__drc_errors": 3}),
    (VIOLATION, {}),
])
def test_route_report_and_count_must_agree(text, metrics):
    with pytest.raises(MeasurementError):
        flow.route_violations(text, metrics)


def test_corners_and_derate():
    flow.check_setup(REPORT_LOG, FINAL_SDC)


@pytest.mark.parametrize("log, sdc", [
    (REPORT_LOG.replace("-corner fast", "-corner typical"), FINAL_SDC),
    ("read_liberty /pdk/sky130_fd_sc_hd__tt_025C_1v80.lib\n", FINAL_SDC),
    (REPORT_LOG, FINAL_SDC.replace("1.0500", "1.5000")),
    (REPORT_LOG, FINAL_SDC.replace("set_timing_derate -early 0.9500\n", "")),
])
def test_missing_corner_or_derate_fails(log, sdc):
    with pytest.raises(MeasurementError):
        flow.check_setup(log, sdc)


def write_run(run, route_metrics='{"detailedroute__route__drc_errors": 0}'):
    reports, logs, results = flow.folders(run)
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "6_finish.rpt").write_text(FINISH)
    (logs / "5_2_route.json").write_text(route_metrics)
    (logs / "6_report.json").write_text(json.dumps(FINISH_METRICS))
    (logs / "6_report.log").write_text(REPORT_LOG)
    (results / "6_final.sdc").write_text(FINAL_SDC)
    return reports, logs, results


def test_whole_run(tmp_path):
    write_run(tmp_path)
    violations, setup, hold = flow.measure(tmp_path)
    assert (violations, setup, hold) == (0, 124.613, 0.19655)


def test_missing_report_fails(tmp_path):
    reports, _, _ = write_run(tmp_path)
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(MeasurementError, match="no "):
        flow.measure(tmp_path)


def test_unreadable_metrics_fail(tmp_path):
    write_run(tmp_path, route_metrics='{"detailedroute__route__drc_errors": ')
    with pytest.raises(MeasurementError, match="not JSON"):
        flow.measure(tmp_path)


def test_command_exits_non_zero_without_reports(tmp_path):
    with pytest.raises(SystemExit) as stop:
        flow.main([str(tmp_path)])
    assert stop.value.code not in (0, None)
