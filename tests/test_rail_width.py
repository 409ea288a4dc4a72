from pathlib import Path

from zidra.study.rail_width import summarise

CASES = Path(__file__).parent/"cases"/"rail_width"


def test_clean_report_passes_both_checks():
    assert summarise(CASES/"pass.json") == {"drc": "pass", "abutment": "pass"}


def test_failing_item_is_named():
    result = summarise(CASES/"abutment_fails.json")
    assert result["drc"] == "pass"
    assert result["abutment"].startswith("fails: rows_5.46um/pSD.a")


def test_check_missing_from_report_fails():
    assert summarise(CASES/"no_abutment.json")["abutment"] == "fails: missing from the report"


def test_check_that_errored_without_items_fails():
    assert summarise(CASES/"fail_without_items.json")["drc"] == "fails: error"


def test_missing_report_fails_both_checks(tmp_path):
    result = summarise(tmp_path/"report.json", "signoff: crashed")
    assert all(value.startswith("fails: no report") for value in result.values())


def test_truncated_report_fails_both_checks():
    result = summarise(CASES/"truncated.json")
    assert all(value.startswith("fails: report unreadable") for value in result.values())
