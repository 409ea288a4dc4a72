from pathlib import Path

import pytest

from zidra.char import spice

CASES = Path(__file__).parent/"cases"/"char"


def output(name: str) -> str:
    return (CASES/"ngspice"/f"{name}.out").read_text()


def deck(name: str, expected: list[str]) -> spice.Job:
    return spice.Job(name, (CASES/"decks"/f"{name}.sp").read_text(), expected)


# parse

def test_parse_reads_every_printed_measure():
    values = spice.parse(output("good"), ["d0", "s0", "y0"])

    assert values == {"d0": 5.9559e-11, "s0": 5.1868e-11, "y0": 3.291e-3}


def test_parse_refuses_a_value_that_is_not_a_number():
    with pytest.raises(spice.SpiceError, match="s0 printed 'fast'"):
        spice.parse(output("text"), ["d0", "s0"])


def test_parse_refuses_a_missing_measure():
    with pytest.raises(spice.SpiceError, match="no value for q0"):
        spice.parse(output("good"), ["d0", "q0"])


def test_parse_refuses_an_empty_value():
    with pytest.raises(spice.SpiceError, match="no value for d0"):
        spice.parse(output("failed"), ["d0"])


@pytest.mark.parametrize("text", ["INF", "-inf", "nan"])
def test_parse_refuses_an_infinite_or_nan_value(text):
    with pytest.raises(spice.SpiceError):
        spice.parse(f"zidra: p0 = {text}\n", ["p0"])


# errors

def test_errors_finds_an_error_line():
    assert spice.errors(output("error")) == ["Error: no such device or model name cload"]


def test_errors_finds_a_failed_measure():
    found = spice.errors(output("failed"))

    assert len(found) == 1
    assert found[0].endswith("failed!")


def test_errors_finds_none_in_a_clean_output():
    assert spice.errors(output("good")) == []


def test_errors_finds_an_unknown_command():
    assert spice.errors(output("unknown_command"))


# run

def test_run_returns_a_printed_value(tmp_path):
    assert spice.run(deck("good", ["x"]), tmp_path) == {"x": -1e-3}


def test_run_refuses_a_nonzero_exit(tmp_path):
    with pytest.raises(spice.SpiceError, match="exited with 1"):
        spice.run(deck("bad_model", ["x"]), tmp_path)


def test_run_refuses_a_failed_measure(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(deck("meas_fails", ["x"]), tmp_path)


def test_run_refuses_a_measure_that_prints_nothing(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value for x"):
        spice.run(deck("silent", ["x"]), tmp_path)


def test_run_keeps_the_output_beside_the_deck(tmp_path):
    spice.run(deck("good", ["x"]), tmp_path)

    assert "zidra: x = " in (tmp_path/"good.out").read_text()


def test_run_all_returns_values_by_job_name(tmp_path):
    first, second = deck("good", ["x"]), deck("good", ["x"])
    second.name = "again"

    values = spice.run_all([first, second], tmp_path, count=2)

    assert values == {"good": {"x": -1e-3}, "again": {"x": -1e-3}}


def test_run_all_refuses_two_jobs_with_one_name(tmp_path):
    with pytest.raises(spice.SpiceError, match="share a name"):
        spice.run_all([deck("good", ["x"]), deck("good", ["x"])], tmp_path)

    assert not any(tmp_path.iterdir())


# corners

def test_corners_of_the_limits_file():
    found = spice.corners()

    assert len(found) == 9
    assert found["tt"] == spice.Corner("tt", "tt", 3.3, 25.0)


@pytest.mark.parametrize("case, message", [
    ("no_vdd", "lacks 'vdd'"),
    ("unknown_process", "unknown process 'xx'"),
    ("empty", "has no \\[\\[corner\\]\\]"),
    ("garbled", "cannot read corners"),
])
def test_corners_refuse_a_bad_file(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.corners(CASES/"corners"/f"{case}.toml")


def test_corners_refuse_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read corners"):
        spice.corners(tmp_path/"absent.toml")


def test_corners_refuse_a_vdd_that_is_not_a_number():
    with pytest.raises(spice.SpiceError):
        spice.corners(CASES/"corners"/"text_vdd.toml")


def test_corners_refuse_a_name_given_twice():
    with pytest.raises(spice.SpiceError):
        spice.corners(CASES/"corners"/"twice.toml")


@pytest.mark.parametrize("vdd", [0.0, -3.3])
def test_corner_refuses_a_supply_that_is_not_positive(vdd):
    with pytest.raises(spice.SpiceError, match="vdd must be positive"):
        spice.Corner("tt", "tt", vdd, 25.0)


# header

def test_header_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(spice.SpiceError, match="make extract"):
        spice.header(spice.Corner("tt", "tt", 3.3, 25.0), [tmp_path/"zi_probe.spice"])


def test_header_refuses_an_unset_kit_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)

    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.header(spice.Corner("tt", "tt", 3.3, 25.0), [])


def test_header_refuses_a_kit_root_without_models(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path/"nokit"))

    with pytest.raises(spice.SpiceError, match="no ngspice models"):
        spice.header(spice.Corner("tt", "tt", 3.3, 25.0), [])


# runs folder

def test_runs_folder_lies_under_zidra_runs(monkeypatch, tmp_path):
    monkeypatch.setenv("ZIDRA_RUNS", str(tmp_path))

    assert spice.runs_folder("make") == tmp_path/"make"


@pytest.mark.parametrize("base, run", [("build", "make"), ("build/char", "make"), (".", "build")])
def test_runs_folder_refuses_build(monkeypatch, base, run):
    monkeypatch.setenv("ZIDRA_RUNS", str(spice.ROOT/base))

    with pytest.raises(spice.SpiceError, match="inside build/"):
        spice.runs_folder(run)
