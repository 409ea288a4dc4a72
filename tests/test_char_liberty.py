from pathlib import Path

import numpy as np
import pytest

from zidra.char import liberty, spice

CASES = Path(__file__).parent/"cases"/"char"/"liberty"
GRID = liberty.Grid(slews=[2e-11, 8e-11], loads=[2e-15, 1e-14])
CORNER = spice.Corner("tt", "tt", 3.3, 25.0)


def table(delay: list[list[float]]) -> liberty.Table:
    delay = np.array(delay)
    return liberty.Table(delay, 2*delay, delay*1e-3)


def inverter() -> liberty.Result:
    result = liberty.Result("zi_inv_1", 7.8624, ["A"], ["Y"], {"Y": "!A"})
    result.capacitance["A"] = (5.1e-15, 4.9e-15)
    result.leakage += [("!A", 4e-13), ("A", 5e-13)]
    result.timings.append(liberty.Timing("A", "Y", "negative_unate",
                                         table([[4.2e-11, 1.04e-10], [6.4e-11, 1.21e-10]]),
                                         table([[2.2e-11, 4.5e-11], [2.6e-11, 6.0e-11]])))
    return result


def cell(group, name: str):
    return group.get_group("cell", name)


def pin(group, name: str):
    return group.get_group("pin", name)


# grid

@pytest.mark.parametrize("field", ["slews", "loads"])
@pytest.mark.parametrize("values", [[1e-15, 1e-11], [1e-11, 1.0000001e-11]])
def test_grid_accepts_a_positive_rising_axis(field, values):
    axes = {"slews": [2e-11, 8e-11], "loads": [2e-15, 1e-14], field: values}

    assert getattr(liberty.Grid(**axes), field) == values


@pytest.mark.parametrize("field", ["slews", "loads"])
@pytest.mark.parametrize("values", [
    [1e-11, 1e-11], [2e-11, 1e-11], [1e-11, 2e-11, 2e-11], [0.0, 1e-11], [-1e-15, 1e-11], [1e-11], [],
])
def test_grid_refuses_a_bad_axis(field, values):
    axes = {"slews": [2e-11, 8e-11], "loads": [2e-15, 1e-14], field: values}

    with pytest.raises(liberty.LibertyError, match=f"grid {field}"):
        liberty.Grid(**axes)


@pytest.mark.parametrize("values", [[float("nan"), 1e-11], [1e-11, float("nan")]])
def test_grid_refuses_a_nan_on_an_axis(values):
    with pytest.raises(liberty.LibertyError):
        liberty.Grid(slews=values, loads=[2e-15, 1e-14])


# tables

def test_table_writes_values_in_liberty_units():
    group = liberty.table("cell_rise", liberty.DELAY_TEMPLATE, GRID, np.array([[1e-11, 2e-11], [3e-11, 4e-11]]),
                          liberty.TIME)

    assert np.allclose(group.get_array("values"), [[0.01, 0.02], [0.03, 0.04]])
    assert np.allclose(group.get_array("index_2"), [0.002, 0.01])


@pytest.mark.parametrize("shape", [(2, 3), (3, 2), (2,), (1, 2)])
def test_table_refuses_a_wrong_shape(shape):
    with pytest.raises(liberty.LibertyError, match="not 2 by 2"):
        liberty.table("cell_rise", liberty.DELAY_TEMPLATE, GRID, np.ones(shape), liberty.TIME)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -float("inf")])
def test_table_refuses_a_value_that_is_not_finite(bad):
    values = np.array([[1e-11, 2e-11], [3e-11, bad]])

    with pytest.raises(liberty.LibertyError, match="not finite"):
        liberty.table("cell_rise", liberty.DELAY_TEMPLATE, GRID, values, liberty.TIME)


# library names

@pytest.mark.parametrize("name, library", [
    ("tt", "zidra_tt_3p30V_25C"), ("ss", "zidra_ss_3p00V_125C"), ("ff", "zidra_ff_3p60V_m40C"),
])
def test_library_name_of_the_liberty_corners(name, library):
    assert liberty.library_name(spice.corners()[name]) == library


# cells

def test_cell_group_refuses_an_input_without_capacitance():
    result = inverter()
    result.capacitance.clear()

    with pytest.raises(liberty.LibertyError, match="input A has no measured capacitance"):
        liberty.cell_group(result, GRID)


def test_cell_group_averages_the_leakage_states():
    group = liberty.cell_group(inverter(), GRID)

    assert group["cell_leakage_power"] == pytest.approx(0.45)


def test_cell_group_of_a_tie_has_no_output_limits():
    result = liberty.Result("zi_tie", 7.8624, [], ["HI", "LO"], {"HI": "1", "LO": "0"})

    group = liberty.cell_group(result, GRID)

    assert "max_capacitance" not in pin(group, "HI")
    assert liberty.unquote(pin(group, "LO")["function"]) == "0"


# write and read

def test_library_round_trips_through_write_and_read(tmp_path):
    path = tmp_path/"zidra_tt_3p30V_25C.lib"
    liberty.write(liberty.library(CORNER, GRID, [inverter()]), path)

    group = liberty.read(path)
    inv = cell(group, "zi_inv_1")
    timing = pin(inv, "Y").get_group("timing")

    assert group.args == ["zidra_tt_3p30V_25C"]
    assert inv["area"] == pytest.approx(7.8624)
    assert pin(inv, "A")["capacitance"] == pytest.approx(0.005)
    assert pin(inv, "A")["rise_capacitance"] == pytest.approx(0.0051)
    assert timing.get_group("cell_rise").get_array("values")[1, 1] == pytest.approx(0.121)
    assert timing.get_group("fall_transition").get_array("values")[0, 1] == pytest.approx(0.09)
    assert liberty.unquote(timing["related_pin"]) == "A"


def test_read_of_a_written_case_library():
    group = liberty.read(CASES/"inv.lib")

    assert cell(group, "zi_inv_1")["area"] == pytest.approx(7.8624)


def test_read_refuses_a_garbled_file():
    with pytest.raises(liberty.LibertyError, match="not valid Liberty"):
        liberty.read(CASES/"garbled.lib")


def test_read_refuses_a_missing_file(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read(tmp_path/"zidra_tt_3p30V_25C.lib")
