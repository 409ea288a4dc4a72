import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from tests.oxide import gate_estimate, gated_devices
from zidra.char import characterise, liberty, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT/"tests"/"cases"/"crosscheck"
EXTRACTED = ROOT/"build"/"extracted"
NETLIST = EXTRACTED/"zi_inv_1.spice"
MEASURE = re.compile(r"^([a-z]\w*)\s+=\s+(\S+)", re.MULTILINE)
TT_VDD = 3.3
SS_VDD = 3.0



def simulate(deck: str, folder: Path) -> dict[str, float]:
    assert NETLIST.is_file(), f"{NETLIST} is missing; run 'make extract'"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(NETLIST, folder/NETLIST.name)
    name = Path(deck).stem
    spice.run(spice.Job(name, (CASES/deck).read_text(), []), folder)
    output = (folder/f"{name}.out").read_text()
    return {key: float(value) for key, value in MEASURE.findall(output)}


def sweep(values: dict[str, float]) -> tuple[np.ndarray, np.ndarray]:
    count = sum(1 for key in values if re.fullmatch(r"c\d+", key))
    assert count > 100, "the ac sweep printed too few points"
    bias = np.array([values[f"v{k}"] for k in range(count)])
    capacitance = np.array([values[f"c{k}"] for k in range(count)])
    return bias, capacitance


def grid_point(slew: float, load: float) -> tuple[int, int]:
    rows = np.flatnonzero(np.isclose(characterise.GRID.slews, slew, rtol=1e-6, atol=0))
    columns = np.flatnonzero(np.isclose(characterise.GRID.loads, load, rtol=1e-6, atol=0))
    assert rows.size == 1 and columns.size == 1, f"{slew:g} s, {load:g} F is not a grid point"
    return rows[0], columns[0]


def characterised(corner: spice.Corner, folder: Path, grid: liberty.Grid) -> liberty.Result:
    [result] = characterise.characterise(corner, ["zi_inv_1"], EXTRACTED, ROOT/"build"/"gds", folder, grid)
    [timing] = result.timings
    assert (timing.pin, timing.output, timing.sense) == ("A", "Y", "negative_unate")
    return result


@pytest.fixture(scope="session")
def typical(tmp_path_factory) -> liberty.Result:
    corner = spice.corners()["tt"]
    assert (corner.process, corner.vdd, corner.temp) == ("tt", TT_VDD, 25), "the tt decks no longer match the corner"
    return characterised(corner, tmp_path_factory.mktemp("char_tt"), characterise.GRID)


@pytest.fixture(scope="session")
def slow(tmp_path_factory) -> liberty.Result:
    corner = spice.corners()["ss"]
    assert (corner.process, corner.vdd, corner.temp) == ("ss", SS_VDD, 125), "the ss deck no longer matches the corner"
    # leakage does not depend on the grid, so two slews and two loads will do
    grid = liberty.Grid(slews=characterise.GRID.slews[:2], loads=characterise.GRID.loads[:2])
    return characterised(corner, tmp_path_factory.mktemp("char_ss"), grid)


@pytest.fixture(scope="session")
def input_sweep(tmp_path_factory) -> tuple[np.ndarray, np.ndarray]:
    bias, capacitance = sweep(simulate("inv_cin_ac.sp", tmp_path_factory.mktemp("cin_ac")))
    assert bias[0] == 0 and bias[-1] == pytest.approx(TT_VDD)
    return bias, capacitance


@pytest.fixture(scope="session")
def delay_deck(tmp_path_factory) -> dict[str, float]:
    return simulate("inv_delay_tt.sp", tmp_path_factory.mktemp("delay_tt"))


def test_pin_capacitance_matches_ac_along_transfer_curve(typical, input_sweep):
    bias, capacitance = input_sweep

    # the input charge depends only on the end states, so the integral of the small-signal
    # capacitance along the transfer curve must equal the transient charge over swing
    charge_over_swing = np.trapezoid(capacitance, bias)/bias[-1]
    rise, fall = typical.capacitance["A"]
    assert rise == pytest.approx(charge_over_swing, rel=0.01, abs=0)
    assert fall == pytest.approx(charge_over_swing, rel=0.01, abs=0)


def test_pin_capacitance_exceeds_rail_ac_by_miller_charge(typical, input_sweep):
    _, capacitance = input_sweep
    rails = (capacitance[0] + capacitance[-1])/2

    # at a rail the output stands still, so the ac value lacks the gate-drain charge of the output swing
    for value in typical.capacitance["A"]:
        assert rails < value < 1.35*rails


def test_pin_capacitance_within_oxide_estimate(typical):
    text = NETLIST.read_text()
    assert sorted(model for model, _, _ in gated_devices(text, "A")) == ["sg13_hv_nmos", "sg13_hv_pmos"]

    # full oxide over the whole swing, drain overlap and wiring to Y counted twice for the miller swing
    estimate = gate_estimate(text, "A", overlaps=3, doubled="Y")

    # below threshold a gate holds only depletion charge, so the measured value lies under the estimate
    for value in typical.capacitance["A"]:
        assert 0.55*estimate < value < estimate


def test_energy_at_fastest_slew_matches_switched_charge(typical, tmp_path):
    bias, capacitance = sweep(simulate("inv_cout_ac.sp", tmp_path))
    assert bias[-1] == pytest.approx(TT_VDD)
    switched = TT_VDD*np.trapezoid(capacitance, bias)
    timing = typical.timings[0]

    # the heaviest load keeps the output from being kicked past the rails and the fastest input
    # leaves little overlap current, so only the cell's own charge remains, to within 5%
    row, column = grid_point(20e-12, 200e-15)
    total = timing.rise.energy[row, column] + timing.fall.energy[row, column]
    assert total == pytest.approx(switched, rel=0.05, abs=0)

    # at the lightest load the input kicks the output some 0.3 V past each rail and the channel
    # returns that charge to the supplies, so the sum falls well below the switched charge
    row, column = grid_point(20e-12, 2e-15)
    total = timing.rise.energy[row, column] + timing.fall.energy[row, column]
    assert 0.5*switched < total < switched


def test_delay_and_transition_match_own_deck(typical, delay_deck):
    timing = typical.timings[0]
    row, column = grid_point(80e-12, 30e-15)

    assert timing.rise.delay[row, column] == pytest.approx(delay_deck["trise"], rel=0.03, abs=0)
    assert timing.fall.delay[row, column] == pytest.approx(delay_deck["tfall"], rel=0.03, abs=0)
    assert timing.rise.slew[row, column] == pytest.approx(delay_deck["srise"], rel=0.03, abs=0)
    assert timing.fall.slew[row, column] == pytest.approx(delay_deck["sfall"], rel=0.03, abs=0)

    # the weak pull-up makes the rise more than twice the fall, so a swapped edge cannot pass
    assert delay_deck["trise"] > 1.5*timing.fall.delay[row, column]
    assert delay_deck["srise"] > 1.5*timing.fall.slew[row, column]


def test_edge_energies_match_own_deck(typical, delay_deck):
    timing = typical.timings[0]
    row, column = grid_point(80e-12, 30e-15)
    load = 30e-15
    rise = -TT_VDD*delay_deck["qrise"] - load*TT_VDD**2
    fall = -TT_VDD*delay_deck["qfall"]

    # internal energy is a small remainder of the supply energy, so both edges are held to 3% of the larger one
    tolerance = 0.03*max(abs(rise), abs(fall))
    assert timing.rise.energy[row, column] == pytest.approx(rise, abs=tolerance)
    assert timing.fall.energy[row, column] == pytest.approx(fall, abs=tolerance)


def test_leakage_matches_static_current_in_transient(slow, tmp_path):
    deck = simulate("inv_leakage_ss.sp", tmp_path)
    low, high = -SS_VDD*deck["ilow"], -SS_VDD*deck["ihigh"]
    assert high > 1.5*low, "the two input states no longer differ enough to catch swapped labels"

    leakage = dict(slow.leakage)
    assert sorted(leakage) == ["!A", "A"]
    assert leakage["!A"] == pytest.approx(low, rel=0.02, abs=0)
    assert leakage["A"] == pytest.approx(high, rel=0.02, abs=0)


def test_delay_order_of_magnitude_from_on_current(typical, tmp_path):
    deck = simulate("inv_on_current_tt.sp", tmp_path)
    load = 200e-15
    timing = typical.timings[0]
    row, column = grid_point(20e-12, load)

    # step response through the average resistance of a velocity-saturated device, 3/4 of vdd over its on current
    for table, current in ((timing.fall, deck["inmos"]), (timing.rise, deck["ipmos"])):
        resistance = 0.75*TT_VDD/abs(current)
        assert table.delay[row, column] == pytest.approx(0.69*resistance*load, rel=0.25, abs=0)
