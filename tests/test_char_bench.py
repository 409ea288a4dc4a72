from pathlib import Path

import numpy as np
import pytest

from zidra.char import bench, characterise, liberty, logic, spice

CASES = Path(__file__).parent/"cases"/"char"
NETLIST = CASES/"zi_probe.spice"
CORNER = spice.Corner("probe", "tt", 2.0, 25.0)
INVERTER = logic.Arc("A", "Y", (), "negative_unate")
BUFFER = logic.Arc("A", "Y", (), "positive_unate")


def probe(ports: list[str] | None = None, inputs: list[str] | None = None) -> bench.Cell:
    return bench.Cell("zi_probe", ports or ["A", "Y", "VDD", "VSS"], inputs or ["A"], ["Y"],
                      {"Y": "!A"}, NETLIST)


def measured(final: float, **changes: float) -> dict[str, float]:
    values = {"y0": final, "d0": 5e-11, "s0": 4e-11, "q0": -1e-13, "c0": -3e-14,
              "b0": -1e-6, "e0": -1e-6, "w0": 1e-8}
    values.update(changes)
    return values


def points(values: dict[str, float], input_edge: str, arc: logic.Arc = INVERTER) -> list[bench.Point]:
    return bench.arc_points(values, CORNER, arc, input_edge, [1e-14], "zi_probe_A_Y")


# netlist ports

def test_subckt_ports_in_netlist_order():
    assert bench.subckt_ports(NETLIST, "zi_probe") == ["A", "Y", "VDD", "VSS"]


def test_subckt_ports_refuse_a_missing_file(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        bench.subckt_ports(tmp_path/"zi_probe.spice", "zi_probe")


@pytest.mark.parametrize("name", ["zi_inv_1", "zi_prob"])
def test_subckt_ports_refuse_a_netlist_without_the_cell(name):
    with pytest.raises(spice.SpiceError, match=f"has no .subckt {name}"):
        bench.subckt_ports(NETLIST, name)


def test_instance_lists_ports_in_netlist_order():
    assert bench.instance(probe(["VSS", "A", "VDD", "Y"])) == "xdut vss a vdd y zi_probe"


@pytest.mark.parametrize("ports", [["Y", "VDD", "VSS"], ["A", "VDD", "VSS"], ["A", "Y", "VDD"]])
def test_instance_refuses_a_netlist_without_a_port(ports):
    with pytest.raises(spice.SpiceError, match="has no port"):
        bench.instance(probe(ports))


# arc job

def test_arc_job_expects_every_measure_at_every_load():
    job = bench.arc_job(probe(), CORNER, INVERTER, "rise", 8e-11, [2e-15, 1e-14], "zi_probe_A_Y")

    assert job.expected == [f"{measure}{index}" for index in (0, 1) for measure in "dsqcbeyw"]
    assert job.deck.count("alter cload = ") == 2
    assert "fall=1" in job.deck


def test_arc_job_holds_a_side_input_at_its_level():
    cell = probe(["A", "B", "Y", "VDD", "VSS"], ["A", "B"])
    arc = logic.Arc("A", "Y", (("B", 1),), "negative_unate")

    job = bench.arc_job(cell, CORNER, arc, "rise", 8e-11, [1e-14], "zi_probe_A_Y_B1")

    assert "vin_b b 0 2\n" in job.deck


@pytest.mark.parametrize("edge", ["high", "Rise", ""])
def test_arc_job_refuses_an_unknown_edge(edge):
    with pytest.raises(spice.SpiceError, match="rise or fall"):
        bench.arc_job(probe(), CORNER, INVERTER, edge, 8e-11, [1e-14], "zi_probe_A_Y")


@pytest.mark.parametrize("slew, loads", [
    (0.0, [1e-14]), (-8e-11, [1e-14]), (8e-11, [0.0, 1e-14]), (8e-11, [1e-14, -1e-15]), (8e-11, []),
])
def test_arc_job_refuses_a_slew_or_load_that_is_not_positive(slew, loads):
    with pytest.raises(spice.SpiceError, match="must be positive"):
        bench.arc_job(probe(), CORNER, INVERTER, "rise", slew, loads, "zi_probe_A_Y")


def test_leakage_job_expects_one_power_per_state():
    states = logic.input_states(["A"])

    job = bench.leakage_job(probe(), CORNER, states, "zi_probe_leakage")

    assert job.expected == ["p0", "p1"]
    assert "alter vin_a dc 2\n" in job.deck


# settling

@pytest.mark.parametrize("input_edge, final", [("rise", 0.039), ("rise", -0.039), ("fall", 1.961), ("fall", 2.039)])
def test_arc_points_accept_an_output_just_inside_the_settled_share(input_edge, final):
    assert len(points(measured(final), input_edge)) == 1


@pytest.mark.parametrize("input_edge, final", [("rise", 0.041), ("rise", -0.041), ("fall", 1.959), ("fall", 2.041)])
def test_arc_points_refuse_an_output_just_past_the_settled_share(input_edge, final):
    with pytest.raises(spice.SpiceError, match="not settled"):
        points(measured(final), input_edge)


def test_arc_points_settle_a_buffer_to_the_rail_of_its_input():
    with pytest.raises(spice.SpiceError, match="not settled to 2 V"):
        points(measured(0.0), "rise", BUFFER)


def test_arc_points_refuse_a_nan_output():
    with pytest.raises(spice.SpiceError):
        points(measured(float("nan")), "rise")


# slew and delay

@pytest.mark.parametrize("slew", [0.0, -1e-15])
def test_arc_points_refuse_a_slew_that_is_not_positive(slew):
    with pytest.raises(spice.SpiceError, match="slew .* is not positive"):
        points(measured(0.0, s0=slew), "rise")


def test_arc_points_accept_a_negative_delay():
    assert points(measured(0.0, d0=-5e-12), "rise")[0].delay == -5e-12


# energy

def test_arc_points_take_the_load_charge_out_of_a_rising_output():
    point = points(measured(2.0), "fall")[0]

    assert point.energy == pytest.approx(2e-13 - 2e-14 - 4e-14, rel=1e-9, abs=0)
    assert point.charge == pytest.approx(3e-14, rel=1e-9, abs=0)


def test_arc_points_keep_the_whole_supply_energy_of_a_falling_output():
    point = points(measured(0.0), "rise")[0]

    assert point.energy == pytest.approx(2e-13 - 2e-14, rel=1e-9, abs=0)
    assert point.charge == pytest.approx(3e-14, rel=1e-9, abs=0)


# slowest side state

FAST = [[bench.Point(1.0, 90.0, 900.0, 0.0), bench.Point(5.0, 50.0, 500.0, 0.0)],
        [bench.Point(2.0, 20.0, 200.0, 0.0), bench.Point(8.0, 80.0, 800.0, 0.0)]]
SLOW = [[bench.Point(3.0, 30.0, 300.0, 0.0), bench.Point(4.0, 40.0, 400.0, 0.0)],
        [bench.Point(6.0, 60.0, 600.0, 0.0), bench.Point(7.0, 70.0, 700.0, 0.0)]]


@pytest.mark.parametrize("candidates", [[FAST, SLOW], [SLOW, FAST]])
def test_slowest_takes_the_slower_state_point_by_point(candidates):
    delay, slew, energy = characterise.slowest(candidates)

    assert delay.tolist() == [[3.0, 5.0], [6.0, 8.0]]
    assert slew.tolist() == [[30.0, 50.0], [60.0, 80.0]]
    assert energy.tolist() == [[300.0, 500.0], [600.0, 800.0]]


def test_slowest_of_one_state_is_that_state():
    delay, _, _ = characterise.slowest([FAST])

    assert np.array_equal(delay, [[1.0, 5.0], [2.0, 8.0]])


def test_slowest_refuses_no_state():
    with pytest.raises(liberty.LibertyError, match="no side state"):
        characterise.slowest([])
