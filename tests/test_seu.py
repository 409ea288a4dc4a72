import json
import re
import shutil
from pathlib import Path

import pytest

from zidra.char import netlist, seu, spice

CASES = Path(__file__).parent/"cases"/"seu"
VDD = 3.3
EPSILON_OXIDE = 3.9*8.854e-12

# sg13g2_moshv_parm.lib: toxo, cjorbot (F/m2) and cjorsti (F/m) of the HV devices
TOX = {"nmos": 7.4256e-9, "pmos": 6.945e-9}
AREA_JUNCTION = {"nmos": 0.00085856, "pmos": 0.0008095}
EDGE_JUNCTION = {"nmos": 2.4557e-11, "pmos": 4.2583e-11}


def threshold_judge(thresholds: dict[str, float], asked: list):
    def judge(charges):
        asked.append(dict(charges))
        return {name: "upset" if charge >= thresholds[name] else "held" for name, charge in charges.items()}
    return judge


def single(node="nb", stored=0, clk=0) -> seu.Case:
    return seu.Case((node,), stored, clk, "single" if clk == 0 else None)


def clock(node="clki", stored=1) -> seu.Case:
    return seu.Case((node,), stored, 0, None, 1 - stored)


# bisection

def test_bisection_closes_on_a_known_threshold():
    outcome = seu.bisect(["a"], threshold_judge({"a": 301.0}, []))["a"]

    assert outcome.low_fc < 301.0 <= outcome.high_fc
    assert outcome.high_fc - outcome.low_fc == pytest.approx(seu.CEILING_FC/2**seu.STEPS)
    assert outcome.steps == seu.STEPS
    assert not outcome.above_ceiling


@pytest.mark.parametrize("steps", [1, 5, seu.STEPS])
def test_bisection_asks_zero_the_ceiling_and_then_its_steps(steps):
    asked = []
    outcome = seu.bisect(["a"], threshold_judge({"a": 100.0}, asked), steps=steps)["a"]

    assert [charges["a"] for charges in asked[:2]] == [0.0, seu.CEILING_FC]
    assert len(asked) == 2 + steps
    assert outcome.high_fc - outcome.low_fc == pytest.approx(seu.CEILING_FC/2**steps)


def test_a_search_one_step_past_its_count_fails():
    asked = []

    with pytest.raises(seu.SeuError, match="1 to 8 steps, not 9"):
        seu.bisect(["a"], threshold_judge({"a": 100.0}, asked), steps=seu.STEPS + 1)
    assert asked == []


def test_the_search_stops_at_its_step_count():
    def judge(charges):
        judge.calls += 1
        assert judge.calls <= 2 + seu.STEPS, "a halving past the step count was asked for"
        return {name: "upset" if charge >= 100.0 else "held" for name, charge in charges.items()}
    judge.calls = 0

    seu.bisect(["a"], judge)

    assert judge.calls == 2 + seu.STEPS


def test_a_case_that_holds_at_the_ceiling_is_flagged():
    asked = []
    outcomes = seu.bisect(["a", "b"], threshold_judge({"a": 5000.0, "b": 100.0}, asked))

    assert outcomes["a"].above_ceiling
    assert outcomes["a"].qcrit_fc is None
    assert all("a" not in charges for charges in asked[2:])
    line = seu.case_line(single(), outcomes["a"], "tt", 1.0, 2)
    assert line["qcrit_fc"] == "above ceiling"
    assert line["above_ceiling"] and not line["failed"]


def test_an_upset_with_no_charge_fails_the_case():
    outcome = seu.bisect(["a"], threshold_judge({"a": 0.0}, []))["a"]

    assert outcome.error == "upset with no charge at all"
    assert outcome.qcrit_fc is None and not outcome.above_ceiling


@pytest.mark.parametrize("answer", ["undecided", None, "nb_q0_clk0: ngspice exited with 1"])
def test_a_run_without_a_verdict_fails_the_case_and_spares_the_others(answer):
    def judge(charges):
        return {name: answer if name == "a" and charge == 500.0 else "upset" if charge >= 100.0 else "held"
                for name, charge in charges.items()}

    outcomes = seu.bisect(["a", "b"], judge)

    assert outcomes["a"].error.startswith("at 500 fC")
    assert outcomes["b"].qcrit_fc == pytest.approx(101.5625)
    line = seu.case_line(single(), outcomes["a"], "tt", 1.0, 3)
    assert line["failed"] and line["qcrit_fc"] is None
    assert seu.misses([{"run": "test", **line}], seu.limits()) == [f"nb_q0_clk0 at tt: failed, {outcomes['a'].error}"]


# least

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_of_two_charges_is_picked_in_either_order(order):
    charges = [seu.Outcome(296.875, 300.78125, 8), seu.Outcome(207.03125, 210.9375, 8)]

    chosen = seu.least(charges[index] for index in order)

    assert chosen.qcrit_fc == 210.9375


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_figure_is_less_than_the_ceiling(order):
    outcomes = [seu.Outcome(seu.CEILING_FC, None, 0), seu.Outcome(400.0, 403.90625, 8)]

    assert seu.least(outcomes[index] for index in order).qcrit_fc == 403.90625


def test_a_failed_case_outranks_every_figure():
    outcomes = [seu.Outcome(1.0, 4.90625, 8), seu.Outcome(None, None, 0, "at 500 fC: no result")]

    assert seu.least(outcomes).error


# limits

def test_misses_against_the_locked_limits():
    rows = seu.limits()
    assert rows["single"]["min"] == 200 and rows["shared"]["min"] == 100

    def line(case, figure):
        return {"result": "case", "case": case.name, "corner": "tt", "limit": case.limit, "failed": False,
                "above_ceiling": figure is None, "qcrit_fc": figure or "above ceiling", "reason": ""}

    shared = seu.Case(("nb", "ne"), 0, 0, "shared")
    lines = [line(single("na"), 199.2), line(single("nb"), 200.0), line(single("nc"), None),
             line(shared, 98.0), line(single("y", 1, 1), 12.0)]

    found = seu.misses(lines, rows)

    assert len(found) == 2
    assert found[0].startswith("na_q0_clk0 at tt: 199.2 fC, below the dice_qcrit_hold_single limit of 200")
    assert found[1].startswith("nb_ne_q0_clk0 at tt: 98 fC, below the dice_qcrit_hold_shared limit of 100")


def test_every_case_is_named_once():
    chosen = seu.cases()
    names = [case.name for case in chosen]

    assert len(names) == len(set(names)) == 30
    assert sum(case.limit == "single" for case in chosen) == 10
    assert {case.name for case in chosen if case.limit == "shared"} == {"nb_ne_q0_clk0", "ne_nd_q0_clk0"}
    assert all(case.clk == 1 or case.data != case.stored for case in chosen if case.limit is None)


def test_the_cases_with_d_at_the_stored_value_keep_their_names():
    latch = [f"{node}_q{stored}_clk{clk}" for clk in (0, 1) for stored in (0, 1)
             for node in ("na", "nb", "nc", "nd", "ne")]
    stages = ["x_q0_clk1", "y_q0_clk1", "x_q1_clk1", "y_q1_clk1"]
    shared = ["nb_ne_q0_clk0", "ne_nd_q0_clk0"]

    kept = [case for case in seu.cases() if case.data == case.stored]

    assert [case.name for case in kept] == latch + stages + shared
    assert seu.Case(("nb",), 1, 0, "single") == seu.Case(("nb",), 1, 0, "single", 1)


def test_the_clock_buffer_is_struck_with_d_at_the_other_value():
    chosen = {case.name: case for case in seu.cases() if case.data != case.stored}

    assert set(chosen) == {"clkb_q0_d1_clk0", "clkb_q1_d0_clk0", "clki_q0_d1_clk0", "clki_q1_d0_clk0"}
    for case in chosen.values():
        assert case.nodes in (("clkb",), ("clki",))
        assert case.clk == 0 and case.limit is None and case.data == 1 - case.stored
    assert seu.case_line(chosen["clki_q1_d0_clk0"], seu.Outcome(1.0, 4.90625, 8), "tt", 1.0, 10)["d"] == 0
    assert seu.case_line(single(), seu.Outcome(1.0, 4.90625, 8), "tt", 1.0, 10)["d"] == 0


@pytest.mark.parametrize("stored", [0, 1])
def test_levels_with_clk_low_and_d_at_the_other_value(stored):
    held = seu.levels(stored, 0)
    other = seu.levels(stored, 0, 1 - stored)

    assert other["clkb"] == 1 and other["clki"] == 0
    assert other["x"] == stored and other["y"] == 1
    assert {node: other[node] for node in seu.JUDGED} == {node: held[node] for node in seu.JUDGED}
    assert other["ne"] == held["ne"] == 1 - stored


def test_levels_refuse_d_at_the_other_value_with_clk_high():
    assert seu.levels(1, 1)["clkb"] == 0 and seu.levels(1, 1)["clki"] == 1
    with pytest.raises(seu.SeuError, match="with CLK high"):
        seu.levels(1, 1, 0)


# ngspice output

def test_a_held_run_reads_back():
    trials = {"s": (single("nb"), 500.0)}
    values = spice.parse((CASES/"held.out").read_text(), seu.expected(trials))

    assert seu.end_state(values, "s", single("nb"), 500.0, VDD) == "held"
    assert seu.end_state(values, "s", single("nb"), 600.0, VDD).startswith("499.25 fC reached nb, not 600 fC")
    assert seu.end_state(values, "s", single("nb", stored=1), 500.0, VDD) == "upset"


@pytest.mark.parametrize("name, message", [("garbled", "s_nc_end printed '2.84614E-07E'"),
                                           ("truncated", "no value for s_nc_end, s_nd_end, s_q_end, s_charge_nb")])
def test_a_garbled_or_cut_ngspice_output_fails(name, message):
    with pytest.raises(spice.SpiceError, match=re.escape(message)):
        spice.parse((CASES/f"{name}.out").read_text(), seu.expected({"s": (single("nb"), 500.0)}))


# decks

def test_a_high_node_loses_the_charge_and_a_low_node_gains_it():
    high = seu.strike_lines("s_nb", "s_nb", 1, 190.0, 1e-9)
    low = seu.strike_lines("s_na", "s_na", 0, 190.0, 1e-9)

    assert high[0].split() == ["vsense_s_nb", "s_nb", "strike_s_nb", "0"]
    assert high[1].split()[1:3] == ["strike_s_nb", "0"]
    assert low[1].split()[1:3] == ["0", "strike_s_na"]
    peak = float(high[1].split()[4])
    assert peak*(seu.FALL - seu.RISE) == pytest.approx(190e-15, rel=1e-6)


def test_deck_ties_each_trial_to_its_own_instance():
    cell = seu.probe(seu.NETLIST)
    trials = {"a": (single("y", 1, 1), 40.0), "b": (seu.Case(("nb", "ne"), 0, 0, "shared"), 0.0)}

    deck = seu.deck("* header", cell, VDD, trials, "two trials")

    instances = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("x")}
    assert instances["xa"][1:6] == ["a_d", "a_clk", "a_q", "vdd", "0"]
    assert instances["xa"][6:-1] == [f"a_{node}" for node in seu.INNER]
    assert "vclk_a a_clk 0 3.3" in deck and "vd_a a_d 0 3.3" in deck
    assert "vclk_b b_clk 0 0" in deck and "istrike_b" not in deck
    assert "v(a_y)=3.3" in deck and "v(a_x)=0" in deck and "v(b_nb)=3.3" in deck


@pytest.mark.parametrize("node, stored", [("clkb", 0), ("clkb", 1), ("clki", 0), ("clki", 1)])
def test_deck_drives_d_at_the_other_value_in_the_clock_buffer_cases(node, stored):
    cell = seu.probe(seu.NETLIST)
    case = clock(node, stored)
    high, low = f"{VDD:g}", "0"

    deck = seu.deck("* header", cell, VDD, {"a": (case, 40.0)}, "clock buffer")

    assert "clkb" in cell.ports and "clki" in cell.ports
    assert "vclk_a a_clk 0 0\n" in deck
    assert f"vd_a a_d 0 {high if stored == 0 else low}\n" in deck
    initial = next(line for line in deck.splitlines() if line.startswith(".ic")).split()[1:]
    assert f"v(a_clkb)={high}" in initial and f"v(a_clki)={low}" in initial
    assert f"v(a_x)={high if stored == 1 else low}" in initial and f"v(a_y)={high}" in initial
    assert f"v(a_nb)={high if stored == 0 else low}" in initial and f"v(a_na)={high if stored == 1 else low}" in initial
    strike = next(line for line in deck.splitlines() if line.startswith(f"istrike_a_{node}")).split()
    assert strike[1:3] == ([f"strike_a_{node}", "0"] if node == "clkb" else ["0", f"strike_a_{node}"])


def test_a_run_name_is_used_once(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("ZIDRA_RUNS", str(tmp_path))
    (tmp_path/"dice-seu-test").mkdir()
    out = tmp_path/"out.jsonl"

    assert seu.main(["--run", "dice-seu-test", "--out", str(out)]) == 1
    assert "give a fresh run name" in capsys.readouterr().err

    out.write_text(json.dumps({"run": "dice-seu-again"}) + "\n")
    assert seu.main(["--run", "dice-seu-again", "--out", str(out)]) == 1
    assert "already reports run dice-seu-again" in capsys.readouterr().err


# hand estimate

def value(text: str) -> float:
    number, scale = re.fullmatch(r"([0-9.eE+-]+)([pu]?)", text).groups()
    return float(number)*{"": 1.0, "p": 1e-12, "u": 1e-6}[scale]


def node_capacitance(cell: netlist.Subckt, node: str) -> float:
    """Wiring, gate oxide and junctions on the node, at the model card's zero-bias values."""
    total = sum(float(line.split()[3]) for line in cell.others
                if line.startswith("C") and node in line.split()[1:3])
    for device in cell.devices:
        kind = "pmos" if "pmos" in device.rest else "nmos"
        sizes = dict(word.split("=") for word in device.rest.split()[1:])
        if device.gate == node:
            total += value(sizes["w"])*value(sizes["l"])*EPSILON_OXIDE/TOX[kind]
        for terminal, area, edge in ((device.drain, "ad", "pd"), (device.source, "as", "ps")):
            if terminal == node:
                total += value(sizes[area])*AREA_JUNCTION[kind] + value(sizes[edge])*EDGE_JUNCTION[kind]
    return total


def test_critical_charge_of_the_floating_y_is_near_the_hand_estimate(tmp_path):
    # with CLK high and 1 stored, y floats high and nothing restores it, so the charge that
    # takes it to mid-supply, where stage 3 flips nb, is C(y) times VDD/2
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = spice.corners()["tt"]
    cell = seu.probe(seu.NETLIST)
    estimate = node_capacitance(netlist.read(seu.NETLIST, seu.CELL), "y")*corner.vdd/2*1e15
    assert 20.0 < estimate < 100.0

    case = single("y", 1, 1)
    trials = {"half": (case, estimate/2), "double": (case, estimate*2)}
    deck = seu.deck(spice.header(corner, []), cell, corner.vdd, trials, "y struck at half and twice the estimate")
    values = spice.run(spice.Job("hand", deck, seu.expected(trials)), tmp_path)

    assert seu.end_state(values, "half", case, estimate/2, corner.vdd) == "held"
    assert seu.end_state(values, "double", case, estimate*2, corner.vdd) == "upset"
