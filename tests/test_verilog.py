import shutil
import subprocess
from pathlib import Path

import pytest

from zidra import cells
from zidra.char import liberty
from zidra.views import verilog

CASES = Path(__file__).parent/"cases"/"char"/"liberty"


def iverilog(path) -> subprocess.CompletedProcess:
    assert shutil.which("iverilog"), "iverilog is not on PATH"
    return subprocess.run(["iverilog", "-o", "/dev/null", str(path)], capture_output=True, text=True)


# expressions

def test_expression_turns_not_into_tilde():
    assert verilog.expression("!A", ["A"]) == "~A"


@pytest.mark.parametrize("function, literal", [("0", "1'b0"), ("1", "1'b1")])
def test_expression_turns_constants_into_one_bit_literals(function, literal):
    assert verilog.expression(function, []) == literal


def test_expression_refuses_a_pin_that_is_not_an_input():
    with pytest.raises(verilog.VerilogError, match="unknown pin.* Y"):
        verilog.expression("!Y", ["A"])


@pytest.mark.parametrize("function", ["A'", "A=B", "A%B"])
def test_expression_refuses_an_unsupported_operator(function):
    with pytest.raises(verilog.VerilogError, match="operator outside"):
        verilog.expression(function, ["A", "B"])


def test_expression_translates_or_refuses_liberty_space_and(tmp_path):
    try:
        text = verilog.module("zi_probe", ["A", "B", "Y"], {"Y": "A B"})
    except verilog.VerilogError:
        return
    path = tmp_path/"zi_probe.v"
    path.write_text(text)

    run = iverilog(path)
    assert run.returncode == 0, run.stderr


# library

def test_library_parses_with_iverilog(tmp_path):
    path = tmp_path/"zidra.v"
    path.write_text(verilog.library(cells.CELLS))

    run = iverilog(path)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""


def test_library_has_one_module_per_cell():
    text = verilog.library(cells.CELLS)

    for name in cells.CELLS:
        assert text.count(f"module {name} (") == 1, name


def test_library_without_a_typical_liberty_has_no_specify_block():
    assert "specify" not in verilog.library(cells.CELLS)


def test_library_takes_specify_delays_from_the_typical_liberty(tmp_path):
    path = tmp_path/"zidra.v"
    path.write_text(verilog.library(["zi_inv_1", "zi_tie", "zi_tap"], CASES/"inv.lib"))

    text = path.read_text()
    assert "(inv.lib)" in text
    assert text.count("  specify\n") == 1
    assert "    (A => Y) = (0.121, 0.060);" in text
    run = iverilog(path)
    assert run.returncode == 0, run.stderr


def test_library_refuses_a_typical_liberty_without_a_cell_that_has_inputs():
    with pytest.raises(verilog.VerilogError, match="zi_inv_1 has inputs but no cell"):
        verilog.library(["zi_inv_1"], CASES/"tie.lib")


def test_library_accepts_a_typical_liberty_without_a_cell_that_has_no_inputs():
    assert "module zi_tie (" in verilog.library(["zi_tie", "zi_tap"], CASES/"inv.lib")


def test_library_refuses_a_typical_liberty_whose_cell_has_no_arc():
    with pytest.raises(verilog.VerilogError):
        verilog.library(["zi_inv_1"], CASES/"inv_no_arc.lib")


def test_library_refuses_a_garbled_typical_liberty():
    with pytest.raises(liberty.LibertyError):
        verilog.library(["zi_inv_1"], CASES/"garbled.lib")


# specify delays

def test_typical_delays_read_the_specify_point():
    assert verilog.typical_delays(CASES/"inv.lib") == {"zi_inv_1": {("A", "Y"): (0.121, 0.060)}}


def test_typical_delays_of_a_cell_without_arcs_are_empty():
    assert verilog.typical_delays(CASES/"tie.lib") == {"zi_tie": {}}


def test_typical_delays_refuse_an_arc_without_cell_fall():
    with pytest.raises(verilog.VerilogError, match="zi_inv_1 arc A to Y has no usable cell_rise and cell_fall"):
        verilog.typical_delays(CASES/"inv_no_fall.lib")


def test_typical_delays_refuse_a_table_smaller_than_the_specify_point(tmp_path):
    path = tmp_path/"inv.lib"
    path.write_text((CASES/"inv.lib").read_text().replace('"0.022, 0.045", "0.026, 0.060"', '"0.022"'))

    with pytest.raises(verilog.VerilogError, match="no usable cell_rise and cell_fall"):
        verilog.typical_delays(path)


@pytest.mark.parametrize("old", ["0.121", "0.060"])
@pytest.mark.parametrize("new", ["0.0", "-0.001"])
def test_typical_delays_refuse_a_delay_that_is_not_positive(tmp_path, old, new):
    path = tmp_path/"inv.lib"
    path.write_text((CASES/"inv.lib").read_text().replace(old, new))

    with pytest.raises(verilog.VerilogError, match="at the specify point"):
        verilog.typical_delays(path)


@pytest.mark.parametrize("old", ["0.121", "0.060"])
def test_typical_delays_accept_a_delay_just_above_zero(tmp_path, old):
    path = tmp_path/"inv.lib"
    path.write_text((CASES/"inv.lib").read_text().replace(old, "0.001"))

    assert 0.001 in verilog.typical_delays(path)["zi_inv_1"][("A", "Y")]


def test_typical_delays_refuse_a_missing_liberty(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        verilog.typical_delays(tmp_path/"zidra_tt_3p30V_25C.lib")


# specify blocks

def test_module_with_delays_parses_with_iverilog(tmp_path):
    path = tmp_path/"zi_probe.v"
    path.write_text(verilog.module("zi_probe", ["A", "B", "Y", "VDD", "VSS"], {"Y": "!(A*B)"},
                                   {("A", "Y"): (0.1216, 0.0604), ("B", "Y"): (0.13, 0.07)}))

    text = path.read_text()
    assert "  specify\n    (A => Y) = (0.122, 0.060);\n    (B => Y) = (0.130, 0.070);\n  endspecify\n" in text
    run = iverilog(path)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""


@pytest.mark.parametrize("arc", [("Y", "Y"), ("A", "A"), ("C", "Y"), ("A", "VDD")])
def test_module_refuses_an_arc_that_is_not_input_to_output(arc):
    with pytest.raises(verilog.VerilogError, match="not between an input and an output"):
        verilog.module("zi_probe", ["A", "Y", "VDD", "VSS"], {"Y": "!A"}, {arc: (0.1, 0.1)})


def test_module_without_delays_has_no_specify_block():
    assert "specify" not in verilog.module("zi_probe", ["A", "Y", "VDD", "VSS"], {"Y": "!A"}, {})


def test_expression_keeps_liberty_rank_of_xor_over_and():
    assert verilog.expression("A*B^C", ["A", "B", "C"]) == "(A & (B ^ C))"


# command line

def test_main_writes_into_a_folder_that_exists(tmp_path):
    out = tmp_path/"zidra.v"

    assert verilog.main(["--liberty", str(CASES/"inv.lib"), "--out", str(out)]) == 0
    assert out.read_text() == verilog.library(list(cells.CELLS), CASES/"inv.lib")


def test_main_creates_a_missing_folder(tmp_path):
    out = tmp_path/"verilog"/"zidra.v"

    assert verilog.main(["--liberty", str(CASES/"inv.lib"), "--out", str(out)]) == 0
    assert out.is_file()


def test_main_refuses_a_missing_liberty_and_writes_nothing(tmp_path, capsys):
    out = tmp_path/"zidra.v"

    assert verilog.main(["--liberty", str(tmp_path/"none.lib"), "--out", str(out)]) == 1
    assert capsys.readouterr().err.startswith("verilog: ")
    assert not out.exists()
