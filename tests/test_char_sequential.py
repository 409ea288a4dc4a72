import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from tests.stubs import put_stub_on_path
from tests.oxide import gate_estimate, gated_devices
from zidra.char import characterise, liberty, sequential, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT/"tests"/"cases"/"sequential"
EXTRACTED = ROOT/"build"/"extracted"
NETLIST = EXTRACTED/"zi_dicetspc_1.spice"
CORNER = spice.Corner("tt", "tt", 3.3, 25.0)
SLEWS = [2e-11, 3e-10]



class Outcomes:
    """Passes at and above limit, and counts the values it is asked about."""

    def __init__(self, limit: float):
        self.limit, self.asked = limit, []

    def __call__(self, values: list[float]) -> list[bool]:
        self.asked += values
        return [value >= self.limit for value in values]


def flop(extracted: Path = CASES/"standin") -> sequential.Flop:
    return sequential.describe("zi_dicetspc_1", extracted)


def search(folder: Path, check: sequential.Check = sequential.CHECKS[0]) -> sequential.Search:
    return sequential.Search(flop(), CORNER, check, {slew: 5e-10 for slew in SLEWS}, 2e-15, folder, SLEWS)


# bisection

def test_bisection_finds_the_least_passing_value_to_its_resolution():
    outcomes = Outcomes(123.4e-12)

    value, steps = sequential.bisect(outcomes, 0.0, 256e-12, 1e-12)

    assert steps == 8 and len(outcomes.asked) == 8
    assert 123.4e-12 <= value < 124.4e-12


def test_bisection_one_step_past_its_count_fails_before_any_run():
    outcomes = Outcomes(123.4e-12)

    with pytest.raises(sequential.SearchError, match="needs 9 steps"):
        sequential.bisect(outcomes, 0.0, 256.01e-12, 1e-12)
    assert outcomes.asked == []


def test_search_from_a_neighbour_takes_fewer_steps():
    outcomes = Outcomes(40.2e-12)

    value, steps, start = sequential.locate(outcomes, (-128e-12, 128e-12), 1e-12, window=(36e-12, 44e-12))

    assert (start, steps) == ("neighbour", 3)
    assert 40.2e-12 <= value < 41.2e-12


def test_search_falls_back_to_the_full_bracket_when_the_window_misses():
    outcomes = Outcomes(-60.3e-12)

    value, steps, start = sequential.locate(outcomes, (-128e-12, 128e-12), 1e-12, window=(36e-12, 44e-12))

    assert (start, steps) == ("full", 8)
    assert -60.3e-12 <= value < -59.3e-12


@pytest.mark.parametrize("limit", [-200e-12, 200e-12])
def test_search_refuses_a_full_bracket_that_does_not_hold_the_limit(limit):
    with pytest.raises(sequential.SearchError, match="ends of the full bracket"):
        sequential.locate(Outcomes(limit), (-128e-12, 128e-12), 1e-12)


def test_pulse_that_passes_at_its_own_edges_is_their_length():
    outcomes = Outcomes(100e-12)

    assert sequential.locate(outcomes, (500e-12, 756e-12), 1e-12, floor=500e-12) == (500e-12, 0, "floor")


# worse edge

@pytest.mark.parametrize("values", [{"rise": 1.2e-10, "fall": 2.5e-10}, {"fall": 2.5e-10, "rise": 1.2e-10}])
def test_worse_edge_is_the_greater_in_either_order(values):
    assert liberty.worse(values) == ("fall", 2.5e-10)


@pytest.mark.parametrize("setup, hold", [((0.12, 0.25), (0.30, -0.05)), ((0.25, 0.12), (-0.05, 0.30))])
def test_setuphold_takes_the_worse_data_edge_from_the_liberty(tmp_path, setup, hold):
    path = tmp_path/"zidra_tt_3p30V_25C.lib"
    liberty.write(liberty.library(CORNER, characterise.GRID, [flop_result(setup=setup, hold=hold)]), path)

    found = liberty.setuphold(liberty.read(path).get_group("cell", "zi_dicetspc_1"))

    assert found["setup"] == ("rise" if setup[0] > setup[1] else "fall", pytest.approx(0.25))
    assert found["hold"] == ("rise" if hold[0] > hold[1] else "fall", pytest.approx(0.30))


# trials

@pytest.mark.parametrize("check, data, clock", [
    (sequential.Check("setup", "rise", 1), [(-1e-10, 2e-11)], [(0.0, 3e-10)]),
    (sequential.Check("hold", "fall", 1), [(1e-10, 2e-11)], [(0.0, 3e-10)]),
    (sequential.Check("pulse", "rise", 0), [], [(0.0, 3e-10), (1e-10, 3e-10)]),
    (sequential.Check("pulse", "fall", 0), [], [(-1e-10, 3e-10), (0.0, 3e-10)]),
])
def test_trial_edges_put_the_capturing_clock_edge_at_zero(check, data, clock):
    assert check.edges(1e-10, 2e-11, 3e-10) == (data, clock)


@pytest.mark.parametrize("check, state", [
    (sequential.Check("setup", "rise", 1), sequential.State(1, 0, 0)),
    (sequential.Check("setup", "fall", 0), sequential.State(1, 1, 1)),
    (sequential.Check("hold", "rise", 0), sequential.State(1, 0, 1)),
    (sequential.Check("pulse", "fall", 1), sequential.State(1, 1, 0)),
])
def test_every_check_starts_from_the_other_stored_value(check, state):
    assert check.state() == state
    assert state.stored != check.captured


def test_stage_nodes_hold_the_last_capture_while_clk_is_high():
    assert sequential.nodes(sequential.State(1, 0, 1)) == {"na": 1, "nb": 0, "nc": 1, "nd": 0, "x": 0, "y": 1}
    assert sequential.nodes(sequential.State(1, 0, 0)) == {"na": 0, "nb": 1, "nc": 0, "nd": 1, "x": 1, "y": 0}


def settled_values(check: sequential.Check, vdd: float = 3.3, **volts: float) -> dict[str, float]:
    levels = sequential.settled_levels(check.captured, check.clock_after)
    values = {f"n{node}0": level*vdd for node, level in levels.items()}
    return values | {f"n{node}0": value for node, value in volts.items()}


@pytest.mark.parametrize("window, end, expected", [(3.0, 3.29, True), (1.5, 3.29, False), (3.0, 2.9, False)])
def test_capture_needs_q_past_half_after_the_limit_and_at_its_rail(window, end, expected):
    check = sequential.Check("setup", "rise", 1)
    values = settled_values(check) | {"w0": window, "e0": end}

    assert sequential.captures(values, check, 0, 3.3) is expected


@pytest.mark.parametrize("captured, clock, levels", [
    (1, 1, {"na": 1, "nb": 0, "nc": 1, "nd": 0, "x": 0}),
    (0, 1, {"na": 0, "nb": 1, "nc": 0, "nd": 1}),
    (1, 0, {"na": 1, "nb": 0, "nc": 1, "nd": 0}),
    (0, 0, {"na": 0, "nb": 1, "nc": 0, "nd": 1}),
])
def test_settled_nodes_are_the_latch_and_after_a_1_with_clk_high_x(captured, clock, levels):
    assert sequential.settled_levels(captured, clock) == levels


@pytest.mark.parametrize("check, clock", [
    (sequential.Check("setup", "fall", 0), 1), (sequential.Check("hold", "fall", 1), 1),
    (sequential.Check("pulse", "rise", 1), 0), (sequential.Check("pulse", "fall", 0), 1),
])
def test_only_the_high_pulse_ends_with_clk_low(check, clock):
    assert check.clock_after == clock


@pytest.mark.parametrize("check", [sequential.Check("hold", "fall", 1), sequential.Check("hold", "rise", 0),
                                   sequential.Check("pulse", "rise", 0)], ids=lambda check: check.name)
@pytest.mark.parametrize("margin, expected", [(-0.001, True), (0.001, False)], ids=["inside", "past"])
def test_each_settled_node_is_judged_at_its_share_of_vdd(check, margin, expected):
    levels = sequential.settled_levels(check.captured, check.clock_after)
    for node, level in levels.items():
        share = (sequential.FLOATING_SHARE if node == "x" else sequential.CAPTURED_SHARE) + margin
        volts = 3.3*(1 - share) if level else 3.3*share
        values = settled_values(check, **{node: volts}) | {"w0": 3.3*check.captured, "e0": 3.3*check.captured}
        assert sequential.captures(values, check, 0, 3.3) is expected, node


def test_x_below_ground_is_settled():
    volts = {name: level*3.3 for name, level in sequential.settled_levels(1, 1).items()} | {"x": -0.4}
    assert sequential.unsettled(volts, 1, 1, 3.3) == []
    assert sequential.unsettled(volts | {"x": 0.17}, 1, 1, 3.3) == ["x"]


def test_capture_with_a_settled_node_missing_fails():
    check = sequential.Check("hold", "fall", 1)
    values = settled_values(check) | {"w0": 3.3, "e0": 3.3}
    del values["nx0"]

    with pytest.raises(KeyError):
        sequential.captures(values, check, 0, 3.3)


@pytest.mark.parametrize("check", [sequential.Check("hold", "fall", 1), sequential.Check("pulse", "fall", 0),
                                   sequential.Check("pulse", "rise", 1)], ids=lambda check: check.name)
def test_trial_watches_past_the_limit_and_reads_the_settled_nodes(check):
    run = sequential.trial_run(flop(), CORNER, check, 1e-10, 2e-11, 3e-10, 5e-10, 2e-15)
    limit = run.start + 1.1*5e-10
    last = max(middle + sequential.ramp(slew)/2 for middle, slew in run.data + run.clock)

    assert run.final == pytest.approx(max(limit, last) + 5e-10, abs=1e-15)
    assert {name for name in run.measures if name.startswith("n")} == {
        f"n{node}" for node in sequential.settled_levels(check.captured, check.clock_after)}
    assert f"at={run.final:.6e}" in run.measures["nna"]


def test_transient_longer_than_allowed_is_refused():
    run = sequential.Run([], [(1e-9, 2e-11)], 2e-15, 40e-9, {})

    with pytest.raises(spice.SpiceError, match="more than the 40 ns allowed"):
        sequential.commands(flop(), CORNER, "long", sequential.State(0, 0, 0), [run])


# ngspice output

@pytest.mark.parametrize("text, message", [
    ("zidra: w0 = fast\nzidra: e0 = 3.3\n", "not a number"),
    ("zidra: w0 = 3.3\n", "no value for e0"),
    ("zidra: w0 = 3.3\nzidra: e0 = 3.3\n", "no value for nna0"),
    ("", "ended before it finished step 1"),
])
def test_search_fails_on_garbled_or_missing_ngspice_output(tmp_path, monkeypatch, text, message):
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")
    (tmp_path/"output.txt").write_text(text)
    monkeypatch.setenv("STUB_NGSPICE", str(tmp_path/"output.txt"))

    with pytest.raises(spice.SpiceError, match=message):
        search(tmp_path/"runs").table()


@pytest.mark.parametrize("text", ["zidra: d0 = 5e-10\nzidra: s0 = slow\n", ""])
def test_clock_job_fails_on_garbled_or_missing_ngspice_output(tmp_path, monkeypatch, text):
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")
    (tmp_path/"output.txt").write_text(text)
    monkeypatch.setenv("STUB_NGSPICE", str(tmp_path/"output.txt"))
    job = sequential.clock_job(flop(), CORNER, "rise", 2e-11, [2e-15], "clock")

    with pytest.raises(spice.SpiceError):
        spice.run(job, tmp_path/"runs")


# liberty

def flop_result(setup=(0.12, 0.25), hold=(0.30, -0.05)) -> liberty.Result:
    grid = characterise.GRID
    shape = (len(grid.slews), len(grid.loads))
    result = liberty.Result("zi_dicetspc_1", 153.01, ["D", "CLK"], ["Q"], {"Q": "IQ"},
                            storage=liberty.Storage("IQ", "IQN", "CLK", "D"), clocks=["CLK"])
    result.capacitance = {"D": (3.8e-15, 3.8e-15), "CLK": (5.8e-14, 5.2e-14)}
    result.leakage = [("!D*!CLK*!Q", 3.2e-12), ("D*CLK*Q", 5.8e-12)]
    table = liberty.Table(np.full(shape, 5e-10), np.full(shape, 1e-10), np.full(shape, 8e-13))
    result.timings.append(liberty.Timing("CLK", "Q", "non_unate", table, table, "rising_edge"))
    slews = sequential.CONSTRAINT_SLEWS
    square = lambda value: np.full((len(slews), len(slews)), value*1e-9)
    result.constraints += [
        liberty.Constraint("D", "CLK", "setup_rising", slews, slews, square(setup[0]), square(setup[1])),
        liberty.Constraint("D", "CLK", "hold_rising", slews, slews, square(hold[0]), square(hold[1])),
        liberty.Constraint("CLK", "CLK", "min_pulse_width", None, slews, np.array([5e-10, 7e-10, 5.8e-9]),
                           np.array([4e-10, 6e-10, 5.8e-9]))]
    result.powers += [liberty.Power("D", "!CLK", grid.slews, np.full(5, 4e-15), np.full(5, 5e-14)),
                      liberty.Power("CLK", "!D*!Q", grid.slews, np.full(5, 4e-13), np.full(5, 2e-13))]
    return result


def test_flip_flop_groups_read_back_through_liberty_parser(tmp_path):
    path = tmp_path/"zidra_tt_3p30V_25C.lib"
    liberty.write(liberty.library(CORNER, characterise.GRID, [flop_result()]), path)

    group = liberty.read(path)
    cell = group.get_group("cell", "zi_dicetspc_1")
    ff = cell.get_group("ff")
    data, clock, output = (cell.get_group("pin", name) for name in ("D", "CLK", "Q"))
    timings = {liberty.unquote(timing["timing_type"]): timing
               for pin in (data, clock, output) for timing in pin.get_groups("timing")}

    assert ff.args == ["IQ", "IQN"]
    assert (liberty.unquote(ff["clocked_on"]), liberty.unquote(ff["next_state"])) == ("CLK", "D")
    assert liberty.unquote(output["function"]) == "IQ"
    assert str(clock["clock"]) == "true" and "clock" not in data
    assert sorted(timings) == ["hold_rising", "min_pulse_width", "rising_edge", "setup_rising"]
    assert timings["setup_rising"].get_group("fall_constraint").get_array("values")[2, 1] == pytest.approx(0.25)
    assert timings["hold_rising"].get_group("rise_constraint").get_array("index_2")[0, 1] == pytest.approx(0.3)
    assert timings["min_pulse_width"].get_group("rise_constraint").get_array("values")[0, 1] == pytest.approx(0.7)
    assert liberty.unquote(timings["rising_edge"]["related_pin"]) == "CLK"
    assert [liberty.unquote(power["when"]) for power in data.get_groups("internal_power")] == ["!CLK"]
    assert clock.get_group("internal_power").get_group("fall_power").get_array("values")[0, 4] == pytest.approx(0.2)
    assert [liberty.unquote(leak["when"]) for leak in cell.get_groups("leakage_power")] == ["!D*!CLK*!Q", "D*CLK*Q"]

    templates = {template.args[0]: template for template in group.get_groups("lu_table_template")}
    assert liberty.unquote(templates["constraint_3x3"]["variable_1"]) == "constrained_pin_transition"
    assert liberty.unquote(templates["width_3"]["variable_1"]) == "related_pin_transition"
    assert group.get_group("power_lut_template", "input_energy_5")


# second measurements

@pytest.fixture(scope="module")
def extracted() -> sequential.Flop:
    assert NETLIST.is_file(), f"{NETLIST} is missing; run 'make extract'"
    return flop(EXTRACTED)


def crossing(values: dict[float, tuple[float, float]], limit: float) -> float:
    """The lead at which the delay, falling as the lead grows, passes below limit."""
    leads = sorted(values)
    delays = [values[lead][0] for lead in leads]
    for (early, late), (shorter, longer) in zip(zip(delays, delays[1:]), zip(leads, leads[1:])):
        if early > limit >= late:
            return float(np.interp(limit, [late, early], [longer, shorter]))
    raise AssertionError(f"the sweep never crosses {limit*1e12:.1f} ps")


def test_setup_matches_a_deck_that_sweeps_the_data_edge(extracted, tmp_path):
    folder = tmp_path/"deck"
    folder.mkdir()
    shutil.copy(NETLIST, folder/NETLIST.name)
    deck = "setup_fall_tt.sp"
    spice.run(spice.Job(Path(deck).stem, (CASES/deck).read_text(), []), folder)
    output = (folder/"setup_fall_tt.out").read_text()
    sweep = {float(lead)*1e-12: (float(delay), float(end))
             for lead, delay, end in re.findall(r"^sweep (\S+) (\S+) (\S+)$", output, re.MULTILINE)}
    assert len(sweep) == 17, "the sweep printed too few points"
    unhurried = sweep.pop(1.2e-9)[0]
    assert all(end < 0.1*CORNER.vdd for _, end in sweep.values()), "the sweep reached leads that lose the value"

    check = sequential.Check("setup", "fall", 0)
    job = sequential.clock_job(extracted, CORNER, "fall", 2e-11, [2e-15], "clock")
    [point] = sequential.clock_points(spice.run(job, tmp_path/"clock"), extracted, CORNER, "fall", 2e-11,
                                      [2e-15], "clock")
    found = sequential.Search(extracted, CORNER, check, {2e-11: point.delay}, 2e-15, tmp_path/"search",
                              [2e-11, 3e-10])
    with sequential.Session(sequential.circuit(extracted, CORNER, "setup", check.state()), tmp_path/"search",
                            "setup") as found.session:
        value = found.point(3e-10, 2e-11, None).value

    # the search returns the passing end of a bracket 8 ps wide; a rising D needs about -260 ps here
    assert value == pytest.approx(crossing(sweep, (1 + sequential.PUSHOUT)*unhurried), abs=12e-12)


def test_clock_capacitance_within_gate_oxide_estimate(extracted, tmp_path):
    text = NETLIST.read_text()
    assert len(gated_devices(text, "CLK")) == 14, "the CLK-gated fingers of the extracted netlist have changed"

    # full oxide over the whole swing and both overlaps of every CLK-gated finger, and the wiring of CLK
    estimate = gate_estimate(text, "CLK", overlaps=2)

    grid = liberty.Grid(slews=[8e-11, 3e-10], loads=[2e-15, 3e-14])
    values = spice.run_all(sequential.jobs_for(extracted, CORNER, grid), tmp_path)
    capacitance = sequential.capacitances(values, extracted, CORNER, grid)

    # the equaliser's channel forms only where nb or nd is low, so the measured charge lies under the estimate
    for value in capacitance["CLK"]:
        assert 0.6*estimate < value < estimate
