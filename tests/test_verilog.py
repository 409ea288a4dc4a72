import shutil
import subprocess

import pytest

from zidra import cells
from zidra.views import verilog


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
