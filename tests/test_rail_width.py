import json
from pathlib import Path

import klayout.db as db
import pytest

from tests.stubs import put_stub_on_path
from zidra.study import rail_width
from zidra.study.rail_width import summarise

CASES = Path(__file__).parent/"cases"/"rail_width"
FLOP_CELLS = ("zi_tap", "study_dff")
ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def stub(tmp_path, monkeypatch):
    """a signoff stub first on PATH; STUB_SIGNOFF picks what it does"""
    put_stub_on_path(tmp_path, monkeypatch, "signoff", CASES/"signoff_stub.py")
    monkeypatch.setenv("STUB_SIGNOFF", "report")
    return monkeypatch


# summarise

def test_clean_report_passes_both_checks():
    assert summarise(CASES/"pass.json") == {"drc": "pass", "abutment": "pass"}


def test_failing_item_is_named():
    result = summarise(CASES/"abutment_fails.json")
    assert result["drc"] == "pass"
    assert result["abutment"].startswith("fails: rows_4.62um/pSD.a")


def test_check_missing_from_report_fails():
    assert summarise(CASES/"no_abutment.json")["abutment"] == "fails: missing from the report"


def test_check_that_errored_without_items_fails():
    result = summarise(CASES/"fail_without_items.json")
    assert result["drc"] == "fails: error"
    assert result["abutment"] == "fails: no item in the report"


def test_missing_report_fails_both_checks(tmp_path):
    result = summarise(tmp_path/"report.json", "signoff: crashed")
    assert result == {name: "fails: signoff wrote no report: signoff: crashed" for name in ("drc", "abutment")}


def test_truncated_report_fails_both_checks():
    result = summarise(CASES/"truncated.json")
    assert all(value.startswith("fails: report unreadable") for value in result.values())


def test_report_that_is_no_table_fails():
    result = summarise(CASES/"not_a_report.json", "", ("drc",), FLOP_CELLS)
    assert result == {"drc": "fails: report unreadable (no checks)"}


def test_cell_without_drc_item_fails():
    assert summarise(CASES/"no_tap.json")["drc"] == "fails: no item for zi_tap"


def test_failed_check_with_no_failing_item_fails():
    assert summarise(CASES/"fail_without_failing_item.json")["drc"] == "fails: failed with no failing item"


def test_flop_report_names_the_failing_rule():
    result = summarise(CASES/"flop_fails.json", "", ("drc",), FLOP_CELLS)
    assert result["drc"].startswith("fails: study_dff/Act.c: KLayout: 12 of")


def test_flop_without_item_fails():
    assert summarise(CASES/"pass.json", "", ("drc",), FLOP_CELLS)["drc"] == "fails: no item for study_dff"


# device widths

def gate_layout(widths) -> tuple[db.Layout, db.Cell]:
    """NMOS gates of the given widths, left to right, 0.45 um long"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    activ, poly = layout.layer(1, 0), layout.layer(5, 0)
    for index, width in enumerate(widths):
        x = index*3.0
        top.shapes(activ).insert(db.DBox(x, 0.5, x + 1.5, 0.5 + width))
        top.shapes(poly).insert(db.DBox(x + 0.525, 0.3, x + 0.975, 0.7 + width))
    return layout, top


@pytest.mark.parametrize("widths", [(0.76, 1.32), (1.32, 0.76)], ids=["narrow-first", "wide-first"])
def test_device_widths_are_sorted_whatever_the_order(widths):
    nmos, pmos = rail_width.device_widths(*gate_layout(widths))
    assert nmos == [0.76, 1.32]
    assert pmos == []


def test_device_widths_skip_a_gate_that_splits_no_diffusion():
    layout, top = gate_layout([0.76])
    top.shapes(layout.layer(5, 0)).insert(db.DBox(1.2, 0.3, 1.5, 1.5))
    assert rail_width.device_widths(layout, top) == ([0.76], [])


# geometry

@pytest.mark.parametrize("text", [
    "4.62/0.60", "4.62/0.60/0.785/0.1", "4.62/0.60/", "4.62,0.60,0.785", "a/b/c", "",
    "4.62/0/0.785", "4.62/0.60/-0.785", "nan/0.60/0.785", "4.62/inf/0.785",
])
def test_garbled_triple_fails(text, capsys):
    with pytest.raises(SystemExit) as stopped:
        rail_width.main(["--runs", "/tmp/nowhere", text])
    assert stopped.value.code == 2
    assert "is not ROW/VSS/VDD" in capsys.readouterr().err


@pytest.mark.parametrize("text, values", [
    ("4.62/0.60/0.785", (4.62, 0.60, 0.785)),
    ("4.62/0.005/0.785", (4.62, 0.005, 0.785)),
])
def test_triple_is_read(text, values):
    assert rail_width.geometry(text) == values


def test_missing_triple_fails(capsys):
    with pytest.raises(SystemExit):
        rail_width.main(["--runs", "/tmp/nowhere"])
    assert "ROW/VSS/VDD" in capsys.readouterr().err


def test_missing_run_folder_fails(capsys):
    with pytest.raises(SystemExit):
        rail_width.main(["4.62/0.60/0.785"])
    assert "--runs" in capsys.readouterr().err


def test_run_folder_inside_repository_fails(capsys):
    assert rail_width.main(["--runs", str(ROOT/"build/rails"), "4.62/0.60/0.785"]) == 1
    assert "outside the repository" in capsys.readouterr().err
    assert not (ROOT/"build/rails").exists()


# trials with a stub signoff

def test_trial_passes_real_layout_paths(stub, tmp_path):
    folder = tmp_path/"runs"/"deeper"/"trial"
    result = rail_width.trial(4.62, 0.60, 0.785, folder, ROOT)
    assert result["generate"] == "pass"
    assert result["drc"] == "pass"
    assert result["abutment"] == "pass"
    assert result["dff_drc"] == "pass"
    assert result["nwell_edge_um"] == 2.31
    assert result["inv_nmos_um"] == [1.32]
    assert result["inv_pmos_um"] == [1.135]
    assert result["dff_nmos_min_um"] == 0.76
    assert result["dff_pmos_min_um"] == 0.76
    for name in ("zi_inv_1", "study_dff"):
        assert (folder/"build/gds"/f"{name}.gds").is_file()
    assert "*.PININFO D:I CLK:I Q:O VDD:B VSS:B" in (folder/"cells/study_dff.cdl").read_text()
    assert "MACRO study_dff" in (folder/"build/lef/flop.lef").read_text()
    assert '"zi_tap", "study_dff"' in (folder/"signoff/flop.toml").read_text()


def test_flop_tried_at_the_limit_row(stub, tmp_path):
    result = rail_width.trial(4.62, 0.60, 0.785, tmp_path/"trial", ROOT)
    assert {"dff_drc", "dff_devices", "dff_nmos_min_um", "dff_pmos_min_um"} <= set(result)


def test_flop_not_tried_just_above_the_limit(stub, tmp_path):
    result = rail_width.trial(4.625, 0.60, 0.785, tmp_path/"trial", ROOT)
    assert result["dff_drc"] == "not tried above 4.62 um"
    assert "dff_pmos_min_um" not in result
    assert not (tmp_path/"trial/build/gds/study_dff.gds").exists()


def test_missing_report_is_plain_text(stub, tmp_path):
    stub.setenv("STUB_SIGNOFF", "none")
    result = rail_width.trial(4.62, 0.60, 0.785, tmp_path/"trial", ROOT)
    for name in ("drc", "abutment", "dff_drc"):
        assert result[name] == "fails: signoff wrote no report: SIGNOFF ERROR: the stub wrote no report"


def test_crashed_signoff_gives_no_traceback(stub, tmp_path):
    stub.setenv("STUB_SIGNOFF", "crash")
    result = rail_width.trial(4.62, 0.60, 0.785, tmp_path/"trial", ROOT)
    assert result["drc"] == "fails: signoff wrote no report: RuntimeError: the stub crashed"
    assert "Traceback" not in json.dumps(result)


def test_signoff_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path/"empty"))
    folder = tmp_path/"trial"
    stale = folder/"build/signoff/rails/report.json"
    stale.parent.mkdir(parents=True)
    stale.write_text((CASES/"pass.json").read_text())
    result = rail_width.trial(4.62, 0.60, 0.785, folder, ROOT)
    assert result["drc"] == "fails: signoff wrote no report: signoff cannot start: No such file or directory"


def test_rails_that_do_not_fit_fail_to_generate(stub, tmp_path):
    folder = tmp_path/"trial"
    result = rail_width.trial(4.62, 2.31, 0.785, folder, ROOT)
    assert result["generate"].startswith("fails: ")
    assert result["nwell_edge_um"] is None
    assert "drc" not in result
    assert not (folder/"build/signoff").exists()


def test_main_prints_one_line_a_trial(stub, tmp_path, capsys):
    assert rail_width.main(["--runs", str(tmp_path/"runs"), "4.62/0.60/0.785", "4.62/2.31/0.785"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    first, second = map(json.loads, lines)
    assert (first["row_um"], first["vss_rail_um"], first["vdd_rail_um"], first["drc"]) == (4.62, 0.60, 0.785, "pass")
    assert second["generate"].startswith("fails: ")
    assert (tmp_path/"runs/rails_4.62_0.6_0.785/signoff/rails.toml").is_file()
