import shutil
from pathlib import Path

import pytest

from zidra.char import netlist, spice
from zidra.study import dice_strike

CASES = Path(__file__).parent/"cases"/"dice_strike"
VDD = 3.3


def threshold_judge(thresholds: dict[str, float], asked: list):
    def judge(charges):
        asked.append(dict(charges))
        return {name: "new" if charge >= thresholds[name] else "old" for name, charge in charges.items()}
    return judge


def strikes(deck: str) -> dict[str, list[str]]:
    return {line.split()[0]: line.split() for line in deck.splitlines()
            if line.startswith(("vsense_", "istrike_"))}


# bisection

def test_bisection_finds_a_known_threshold():
    outcomes = dice_strike.bisect(["a"], threshold_judge({"a": 301.0}, []))

    outcome = outcomes["a"]
    assert outcome.low_fc < 301.0 <= outcome.high_fc
    assert outcome.high_fc - outcome.low_fc == dice_strike.CEILING_FC/2**dice_strike.STEPS
    assert outcome.qcrit_fc == outcome.high_fc == 304.0


@pytest.mark.parametrize("steps", [1, 3, 8])
def test_bisection_ends_after_its_step_count(steps):
    asked = []
    outcome = dice_strike.bisect(["a"], threshold_judge({"a": 100.0}, asked), steps=steps)["a"]

    # the zero-charge and ceiling runs come before the steps
    assert [charges["a"] for charges in asked[:2]] == [0.0, dice_strike.CEILING_FC]
    assert len(asked) == 2 + steps
    assert outcome.steps == steps
    assert outcome.high_fc - outcome.low_fc == dice_strike.CEILING_FC/2**steps


def test_bisection_refuses_an_upset_at_zero_charge():
    with pytest.raises(dice_strike.StrikeError, match="a is upset with no charge"):
        dice_strike.bisect(["a"], threshold_judge({"a": 0.0}, []))


@pytest.mark.parametrize("state", ["undecided", None])
def test_bisection_refuses_an_undecided_end_state(state):
    def judge(charges):
        return {name: state if charge == 512.0 else "new" if charge > 512.0 else "old"
                for name, charge in charges.items()}

    with pytest.raises(dice_strike.StrikeError, match="a at 512 fC ends neither"):
        dice_strike.bisect(["a"], judge)


def test_a_case_that_holds_at_the_ceiling_is_above_it():
    asked = []
    outcomes = dice_strike.bisect(["a", "b"], threshold_judge({"a": 2000.0, "b": 100.0}, asked))

    assert outcomes["a"].qcrit_fc is None
    assert outcomes["a"].steps == 0
    assert all("a" not in charges for charges in asked[2:])
    line = dice_strike.record("split", ("ne",), outcomes["a"], "tt", "test")
    assert line["qcrit_fc"] == "above ceiling"
    assert line["bracket_fc"] == [dice_strike.CEILING_FC, None]
    assert outcomes["b"].qcrit_fc == 100.0


# end state

@pytest.mark.parametrize("levels, state", [
    ((0.0, VDD, 0.0, VDD, 0.0), "old"),
    ((VDD, 0.0, VDD, 0.0, VDD), "new"),
    ((0.1, 3.1, 0.2, 3.2, 0.1), "old"),
    ((VDD, 0.0, VDD, 1.6, VDD), "undecided"),
    ((VDD, 0.0, VDD, 0.0, 0.0), "undecided"),
], ids=["stored", "upset", "near-rails", "nd-midrail", "q-held"])
def test_end_state_of_the_latch_nodes_and_q(levels, state):
    values = {f"{node}_end": level for node, level in zip(("na", "nb", "nc", "nd", "q"), levels)}

    assert dice_strike.end_state(values, VDD) == state


@pytest.mark.parametrize("name, message", [("garbled", "nc_end printed '3.3e\\+00e'"),
                                           ("truncated", "no value for nd_end, q_end")])
def test_a_garbled_or_cut_ngspice_output_fails(name, message):
    output = (CASES/f"{name}.out").read_text()

    with pytest.raises(spice.SpiceError, match=message):
        spice.parse(output, dice_strike.expected(("nb",)))


# decks

@pytest.mark.parametrize("form, nodes", [("paper", ("nb", "nd")), ("split", ("nb", "ne")), ("split", ("ne",))])
def test_strikes_land_on_the_named_nodes_with_one_charge(form, nodes):
    cell = dice_strike.probe(form)
    deck = dice_strike.deck("* header", cell, nodes, 160.0, VDD)
    found = strikes(deck)

    assert sorted(found) == sorted([f"vsense_{node}" for node in nodes] + [f"istrike_{node}" for node in nodes])
    for node in nodes:
        assert found[f"vsense_{node}"][1:] == [node, f"strike_{node}", "0"]
        assert found[f"istrike_{node}"][1:3] == [f"strike_{node}", "0"]
    peaks = {float(found[f"istrike_{node}"][4]) for node in nodes}
    assert len(peaks) == 1
    assert peaks.pop()*(dice_strike.FALL - dice_strike.RISE) == pytest.approx(160e-15, rel=1e-6)

    # the deck's node names reach the subcircuit's ports of the same names
    instance = next(line.split() for line in deck.splitlines() if line.startswith("xdut "))
    assert instance[-1] == cell.name
    assert instance[6:-1] == list(cell.ports[5:])


def test_paper_form_has_no_middle_node_to_strike():
    cell = dice_strike.probe("paper")

    assert "ne" not in cell.ports
    with pytest.raises(netlist.NetlistError, match="no port ne"):
        dice_strike.deck("* header", cell, ("ne",), 100.0, VDD)


def test_split_form_exposes_the_latch_and_the_middle_node():
    assert dice_strike.probe("split").ports == ("D", "CLK", "Q", "VDD", "VSS", "na", "nb", "nc", "nd", "ne")


def test_deck_starts_from_a_stored_zero():
    deck = dice_strike.deck("* header", dice_strike.probe("split"), ("ne",), 0.0, VDD)

    assert f".ic v(na)=0 v(nb)={VDD:g} v(nc)=0 v(nd)={VDD:g}" in deck
    assert "vclk clk 0 0" in deck


# run

def test_each_step_is_kept_under_its_charge(tmp_path):
    (tmp_path/"split_ne.sp").write_text("deck")
    (tmp_path/"split_ne.out").write_text("output")

    dice_strike.keep(tmp_path, "split_ne", 384.0)

    assert sorted(path.name for path in tmp_path.iterdir()) == ["q384fC.out", "q384fC.sp"]


def test_a_run_name_is_used_once(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("ZIDRA_RUNS", str(tmp_path))
    (tmp_path/"dice-strike-test").mkdir()

    assert dice_strike.main(["--run", "dice-strike-test", "--out", str(tmp_path/"out.jsonl")]) == 1
    assert "give a fresh run name" in capsys.readouterr().err
    assert not (tmp_path/"out.jsonl").exists()


def test_charge_check_takes_the_charge_from_each_node(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = spice.corners()["tt"]
    cell = dice_strike.probe(dice_strike.CHECK_FORM)

    check = dice_strike.charge_check(spice.header(corner, []), cell, corner.vdd, tmp_path)

    assert check["result"] == "pass"
    for node in dice_strike.CHECK_NODES:
        assert check["injected_fc"][node] == pytest.approx(dice_strike.CHECK_FC, rel=dice_strike.CHECK_TOLERANCE)
        assert check["drop_v"][node] > 1.0
