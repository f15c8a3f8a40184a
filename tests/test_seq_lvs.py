import json
from pathlib import Path

import pytest

from hemqad import seq_lvs
from hemqad.linearity import MeasurementError

# netgen's report and JSON for a chain of three inverters against itself, and against a copy whose
# last stage is fed from the first stage's output
CASES = Path(__file__).parent / "cases"
MATCH = (CASES / "lvs_match.out").read_text()
MATCH_JSON = (CASES / "lvs_match.json").read_text()
MISMATCH = (CASES / "lvs_mismatch.out").read_text()
MISMATCH_JSON = (CASES / "lvs_mismatch.json").read_text()

PROPERTY_ERRORS = "Final result: Circuits match uniquely.\n.\n\nThe following cells had property errors:\n inv\n"


def edited(text, change):
    records = json.loads(text)
    change(records)
    return json.dumps(records)


def test_matching_report_gives_zero():
    assert seq_lvs.mismatches(MATCH, MATCH_JSON) == 0


def test_mismatching_report_gives_its_count():
    # one fragment of three nets on each side, and the pin s unpaired in each circuit
    assert seq_lvs.mismatches(MISMATCH, MISMATCH_JSON) == 5


def test_property_errors_count():
    def add(records):
        records[0]["properties"] = [[["X1", [["w", "1"]]], ["X1", [["w", "2"]]]]]
    report = MATCH.replace("Final result: Circuits match uniquely.\n.\n", PROPERTY_ERRORS)
    assert seq_lvs.mismatches(report, edited(MATCH_JSON, add)) == 1


@pytest.mark.parametrize("final", [
    "Netlists do not match.\nPort matching may fail to disambiguate symmetries.\n",
    "Circuits match uniquely with port errors.\n",
    "Subcell(s) failed matching.\nTop level cell failed pin matching.\n",
    "Circuits match uniquely.\nProperty errors were found.\n",
    PROPERTY_ERRORS.removeprefix("Final result: "),
])
def test_failed_final_results(final):
    assert not seq_lvs.verdict(MATCH[:MATCH.index("Final result:")] + "Final result: " + final)


@pytest.mark.parametrize("report", [
    "",
    MATCH[:MATCH.index("Final result:")],
    MATCH.replace("Final result: Circuits match uniquely.", "Final result: Circuits match"),
    MATCH.replace("Circuits match uniquely.", "Circuits match with 2 symmetries."),
    MATCH + "Final result: Circuits match uniquely.\n",
    MATCH + "Segmentation fault\n",
    MATCH.replace("Final result:", "Final reslt:"),
])
def test_garbled_or_truncated_report_fails(report):
    with pytest.raises(MeasurementError):
        seq_lvs.mismatches(report, MATCH_JSON)


@pytest.mark.parametrize("report, records", [
    (MATCH, ""),
    (MATCH, MATCH_JSON[:len(MATCH_JSON) // 2]),
    (MATCH, "{}"),
    (MATCH, "[]"),
    (MATCH, MATCH_JSON.replace('"badnets"', '"bad_nets"')),
    (MATCH, MATCH_JSON.replace('"qdac_seq"', '"other"')),
    (MATCH, MATCH_JSON.replace('"nets": [\n    6,', '"nets": [\n    "6",')),
    (MISMATCH, MISMATCH_JSON.replace('"n2",', '2,', 1)),
])
def test_garbled_or_truncated_json_fails(report, records):
    with pytest.raises(MeasurementError):
        seq_lvs.mismatches(report, records)


def test_report_and_json_must_agree():
    with pytest.raises(MeasurementError, match="lists"):
        seq_lvs.mismatches(MATCH, MISMATCH_JSON)
    with pytest.raises(MeasurementError, match="lists no mismatch"):
        seq_lvs.mismatches(MISMATCH, MATCH_JSON)


def test_totals_that_differ_must_be_listed():
    def extra_net(records):
        records[-1]["nets"] = [7, 6]
    with pytest.raises(MeasurementError, match="totals"):
        seq_lvs.mismatches(MATCH, edited(MATCH_JSON, extra_net))


def test_empty_top_cell_fails():
    def empty(records):
        records[-1]["devices"] = [[], []]
    with pytest.raises(MeasurementError, match="no devices"):
        seq_lvs.mismatches(MATCH, edited(MATCH_JSON, empty))


def write_folder(folder, log="Reading setup file sky130A_setup.tcl\n"):
    (folder / seq_lvs.REPORT).write_text(MISMATCH)
    (folder / seq_lvs.RECORDS).write_text(MISMATCH_JSON)
    (folder / seq_lvs.LOG).write_text(log)


def test_folder(tmp_path):
    write_folder(tmp_path)
    assert seq_lvs.measure(tmp_path) == 5


@pytest.mark.parametrize("missing", [seq_lvs.REPORT, seq_lvs.RECORDS, seq_lvs.LOG])
def test_missing_file_fails(tmp_path, missing):
    write_folder(tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(MeasurementError, match="no "):
        seq_lvs.measure(tmp_path)


def test_error_in_netgen_log_fails(tmp_path):
    write_folder(tmp_path, log="Error sky130A_setup.tcl:12 (ignoring), invalid command name\n")
    with pytest.raises(MeasurementError, match="Error"):
        seq_lvs.measure(tmp_path)


def test_command_exits_non_zero_without_report(tmp_path):
    with pytest.raises(SystemExit) as stop:
        seq_lvs.main([str(tmp_path)])
    assert stop.value.code not in (0, None)
