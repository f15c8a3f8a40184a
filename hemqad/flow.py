"""Routing and slack figures of the sequencer's stock OpenROAD flow, read from the flow's reports."""

import argparse
import json
import re
import sys
from pathlib import Path

from .linearity import MeasurementError

PLATFORM, DESIGN, VARIANT = "sky130hd", "qdac_seq", "base"
CORNERS = ("slow", "fast")
DERATES = ("-early 0.95", "-late 1.05")

# the text report keeps two decimals of the figures that the metrics keep in full
ROUNDING_NS = 0.006


def folders(run):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return run / "reports" / tail, run / "logs" / tail, run / "results" / tail


def read_text(path):
    if not path.is_file():
        raise MeasurementError(f"no {path}")
    return path.read_text(errors="replace")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path} holds no metrics")
    return metrics


def metric(metrics, name, source):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MeasurementError(f"{source} has no number {name}")
    return value


def sections(text):
    """Body of each section of an ORFS metrics report, by its heading ("finish report_wns")."""
    found = {}
    parts = re.split(r"(?m)^=+\s*$", text)
    for part in parts[1:]:
        match = re.match(r"\s*\n?([^\n]+)\n-+\s*\n(.*)", part, re.S)
        if match:
            found[match[1].strip()] = match[2]
    return found


def route_violations(drc_text, route_metrics):
    """Violations in the final route's DRC report, which must agree with the router's own count."""
    count = len(re.findall(r"(?m)^violation type:", drc_text))
    reported = metric(route_metrics, "detailedroute__route__drc_errors", "the route metrics")
    if reported != count:
        raise MeasurementError(f"the DRC report lists {count} violations, the router counted {reported}")
    return count


def worst_slacks(finish_text, finish_metrics):
    """(setup, hold) worst slack in ns over every corner in the final report.

    The text report and the metrics are read both, and must agree within their rounding.
    """
    body = sections(finish_text)

    setup_section = body.get("finish report_worst_slack")
    if setup_section is None:
        raise MeasurementError("the final report has no report_worst_slack section")
    match = re.search(r"(?m)^worst slack max\s+(-?\d+(?:\.\d+)?)\s*$", setup_section)
    if not match:
        raise MeasurementError(f"no worst setup slack in {setup_section.strip()[:80]!r}")
    setup_text = float(match[1])

    hold_section = body.get("finish report_checks -path_delay min")
    if hold_section is None:
        raise MeasurementError("the final report has no report_checks -path_delay min section")
    slacks = [float(value) for value in re.findall(r"(?m)^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)", hold_section)]
    if not slacks:
        raise MeasurementError("the final report's hold paths have no slack")
    hold_text = min(slacks)

    setup = metric(finish_metrics, "finish__timing__setup__ws", "the final metrics")
    hold = metric(finish_metrics, "finish__timing__hold__ws", "the final metrics")
    for name, printed, full in (("setup", setup_text, setup), ("hold", hold_text, hold)):
        if abs(printed - full) > ROUNDING_NS:
            raise MeasurementError(f"worst {name} slack is {printed} ns in the report and {full} ns in the metrics")
    return setup, hold


def check_setup(report_log, final_sdc):
    """The final timing was read with both corners' Liberty and the derate."""
    for corner in CORNERS:
        if not re.search(rf"(?m)^read_liberty -corner {corner}\s", report_log):
            raise MeasurementError(f"the final report read no Liberty for the {corner} corner")
    for derate in DERATES:
        if not re.search(rf"(?m)^set_timing_derate {derate}0*\s*$", final_sdc):
            raise MeasurementError(f"the final constraints have no set_timing_derate {derate}")


def measure(run):
    reports, logs, results = folders(run)
    check_setup(read_text(logs / "6_report.log"), read_text(results / "6_final.sdc"))
    violations = route_violations(read_text(reports / "5_route_drc.rpt"), read_metrics(logs / "5_2_route.json"))
    setup, hold = worst_slacks(read_text(reports / "6_finish.rpt"), read_metrics(logs / "6_report.json"))
    return violations, setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="WORK_HOME of the flow's run")
    arguments = parser.parse_args(argv)
    try:
        violations, setup, hold = measure(arguments.run)
    except MeasurementError as error:
        sys.exit(f"seq_flow: {error}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
