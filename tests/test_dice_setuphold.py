import tomllib
from pathlib import Path

import numpy as np
import pytest

from tests.stubs import put_stub_on_path, signoff_bench_env
from zidra.char import bench, characterise, dice_setuphold, liberty, netlist, sequential

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT/"cells"/"zi_dicetspc_1.cdl"
CASES = Path(__file__).parent/"cases"/"dice_setuphold"
FLOP = CASES/"flop.lib"
VDD = 3.3
NS = 1e-9
TABLE_INDEX = '"0.020000, 0.300000, 3.500000"'
Q_INDEX = '"0.020000, 0.080000, 0.300000, 1.000000, 3.500000"'
KINDS = {("setup_rising", "rise_constraint"): ("setup", "rise"), ("setup_rising", "fall_constraint"): ("setup", "fall"),
         ("hold_rising", "rise_constraint"): ("hold", "rise"), ("hold_rising", "fall_constraint"): ("hold", "fall")}
CAPTURES = {("setup", "rise"): 1, ("setup", "fall"): 0, ("hold", "rise"): 0, ("hold", "fall"): 1}


def edited(tmp_path: Path, old: str, new: str, last: bool = False) -> Path:
    text = FLOP.read_text()
    assert old in text
    if last:
        before, _, after = text.rpartition(old)
        text = before + new + after
    else:
        text = text.replace(old, new)
    path = tmp_path/"flop.lib"
    path.write_text(text)
    return path


def cases() -> list[dice_setuphold.Case]:
    return dice_setuphold.read_cases(FLOP)[0]


def case(name: str) -> dice_setuphold.Case:
    return next(found for found in cases() if found.name == name)


def measured(found: dice_setuphold.Case, **shares: float) -> dict[str, float]:
    values = {f"{found.name}_before": VDD*(1 - found.captured), f"{found.name}_worst": VDD*found.captured}
    values |= {f"{found.name}_{node}": VDD*level for node, level in dice_setuphold.settled(found).items()}
    return values | {f"{found.name}_{name}": VDD*share for name, share in shares.items()}


# allowance

@pytest.mark.parametrize("value, delay, expected", [
    (1000e-12, 700e-12, 50e-12),
    (-1000e-12, 700e-12, 50e-12),
    (10e-12, 50e-12, 2e-12),
    (100e-12, 700e-12, 21e-12),
], ids=["share-of-value", "share-of-negative-value", "floor", "share-of-clk-to-q"])
def test_allowance_is_the_largest_of_its_three_terms(value, delay, expected):
    assert dice_setuphold.allowance(value, delay) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("value, delay, expected", [
    (421e-12, 700e-12, 21.05e-12),
    (419e-12, 700e-12, 21e-12),
    (-421e-12, 700e-12, 21.05e-12),
    (41e-12, 10e-12, 2.05e-12),
    (39e-12, 10e-12, 2e-12),
    (0.0, 67e-12, 2.01e-12),
    (0.0, 66e-12, 2e-12),
], ids=["value-past-clk-to-q", "clk-to-q-past-value", "negative-value-past-clk-to-q", "value-past-floor",
        "floor-past-value", "clk-to-q-past-floor", "floor-past-clk-to-q"])
def test_allowance_just_past_each_crossover(value, delay, expected):
    assert dice_setuphold.allowance(value, delay) == pytest.approx(expected, rel=1e-9)


def test_tested_value_is_the_table_plus_the_allowance_with_the_clk_to_q_of_the_captured_edge():
    rising = case("hold_fall_01")
    assert rising.captured == 1 and rising.delay == pytest.approx(0.733669e-9, rel=1e-9)
    assert rising.tested == pytest.approx(93.427e-12 + 0.03*0.733669e-9, rel=1e-9)
    falling = case("hold_rise_21")
    assert falling.captured == 0 and falling.delay == pytest.approx(0.829234e-9, rel=1e-9)
    assert falling.tested == pytest.approx(1.732068e-9*1.05, rel=1e-9)


# judgement

@pytest.mark.parametrize("name", ["setup_rise_12", "setup_fall_12", "hold_rise_12", "hold_fall_12"])
@pytest.mark.parametrize("side, kept", [(0.001, True), (-0.001, False)], ids=["held-side", "crossed"])
def test_q_just_either_side_of_mid_rail_decides_the_case(name, side, kept):
    found = case(name)
    share = 0.5 + side if found.captured else 0.5 - side
    faults = dice_setuphold.judge(found, measured(found, worst=share), VDD)
    assert (faults == []) is kept
    if not kept:
        assert faults == [f"Q crossed back to {VDD*share:.3f} V after the limit"]


@pytest.mark.parametrize("name", ["setup_rise_00", "setup_fall_00"])
@pytest.mark.parametrize("off, kept", [(-0.001, True), (0.001, False)], ids=["inside", "past"])
def test_each_settled_node_just_inside_and_just_past_its_share(name, off, kept):
    found = case(name)
    nodes = dice_setuphold.settled(found)
    assert set(nodes) == {"q", *sequential.settled_levels(found.captured, clock=1)}
    for node, level in nodes.items():
        # the characteriser holds a floating x to a tighter share, and only above ground
        share = (sequential.FLOATING_SHARE if node == "x" else sequential.CAPTURED_SHARE) + off
        volts = level - share if level else share
        faults = dice_setuphold.judge(found, measured(found, **{node: volts}), VDD)
        assert faults == ([] if kept else [f"{node} at {VDD*volts:.3f} V at the end"])


def test_latch_nodes_and_q_are_judged_on_both_sides_and_x_only_above_ground():
    found = case("hold_fall_00")
    assert "x" in dice_setuphold.settled(found) and "x" not in dice_setuphold.settled(case("hold_rise_00"))
    assert dice_setuphold.judge(found, measured(found, x=-0.2), VDD) == []
    assert dice_setuphold.judge(found, measured(found, q=1.11, nb=-0.11), VDD) == [
        "q at 3.663 V at the end", "nb at -0.363 V at the end"]


@pytest.mark.parametrize("name", ["setup_rise_20", "hold_rise_02"])
def test_a_write_that_did_not_land_is_an_error(name):
    found = case(name)
    share = 0.101 if found.captured else 0.899
    with pytest.raises(dice_setuphold.SetupHoldError, match=f"{name}: the write of {1 - found.captured} did not land"):
        dice_setuphold.judge(found, measured(found, before=share), VDD)


def test_a_write_just_inside_10_percent_landed():
    found = case("hold_fall_11")
    assert dice_setuphold.judge(found, measured(found, before=0.099), VDD) == []


# timeline

def test_edges_of_each_source_come_in_order():
    for each in cases():
        _, data, clock = dice_setuphold.timeline(each)
        for edges in (data, clock):
            for (start, duration, _), (later, _, _) in zip(edges, edges[1:]):
                assert later >= start + duration - 1e-15


def test_the_measured_clk_rise_is_at_the_earliest_time_of_the_case():
    for each in cases():
        at, _, clock = dice_setuphold.timeline(each)
        start, duration, level = clock[-1]
        assert at == dice_setuphold.earliest(each)
        assert level == 1 and start + duration/2 == pytest.approx(at, abs=1e-15)


def test_gaps_are_kept_and_the_time_is_the_least_that_keeps_them():
    fast = 0.02e-9/0.6
    for each in cases():
        at, data, clock = dice_setuphold.timeline(each)
        write, release, measured_edge = clock
        assert write == pytest.approx((1e-9, fast, 1), abs=1e-15)
        assert release == pytest.approx((1e-9 + fast + 2e-9, fast, 0), abs=1e-15)
        assert measured_edge[0] >= release[0] + fast + 2e-9 - 1e-15
        assert data[0][0] >= release[0] + fast + 0.5e-9 - 1e-15
        assert [level for _, _, level in data] == ([each.captured] if each.kind == "setup"
                                                   else [each.captured, 1 - each.captured])
        assert all(duration == pytest.approx(each.data_slew/0.6, rel=1e-9) for _, duration, _ in data)
        assert max(start + duration for start, duration, _ in data + clock) <= at + 8e-9 + 1e-15
        with pytest.raises(dice_setuphold.SetupHoldError):
            dice_setuphold.edges(each, at - 1e-12)


def test_the_data_edge_sits_at_the_tested_setup_before_and_hold_after_the_clock():
    setup, hold = case("setup_fall_11"), case("hold_rise_11")
    at, data, _ = dice_setuphold.timeline(setup)
    start, duration, _ = data[0]
    assert start + duration/2 == pytest.approx(at - setup.tested, abs=1e-15)
    at, data, _ = dice_setuphold.timeline(hold)
    start, duration, _ = data[1]
    assert start + duration/2 == pytest.approx(at + hold.tested, abs=1e-15)
    assert data[0][0] == pytest.approx(1e-9 + 2*0.02e-9/0.6 + 2e-9 + 0.5e-9, abs=1e-15)


def test_a_clock_time_that_puts_two_d_edges_over_each_other_is_refused():
    tight = max(cases(), key=dice_setuphold.earliest)
    assert tight.kind == "hold"
    dice_setuphold.edges(tight, dice_setuphold.earliest(tight))
    with pytest.raises(dice_setuphold.SetupHoldError, match="starts before the one before it ends"):
        dice_setuphold.edges(tight, dice_setuphold.earliest(tight) - 1e-12)


def test_a_hold_past_the_watch_is_refused(tmp_path):
    path = edited(tmp_path, "1.706083, 1.732068, 1.446083", "1.706083, 1.732068, 7.500000")
    message = "hold_rise_22 at 7875.0 ps: an edge ends at .* after the watch"
    with pytest.raises(dice_setuphold.SetupHoldError, match=message):
        for each in dice_setuphold.read_cases(path)[0]:
            dice_setuphold.timeline(each)


# liberty

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_committed_liberty_agrees_with_the_liberty_reader(corner):
    path = dice_setuphold.library_path(dice_setuphold.library_corner(corner))
    assert path.name == {"tt": "zidra_tt_3p30V_25C.lib", "ss": "zidra_ss_3p00V_125C.lib",
                         "ff": "zidra_ff_3p60V_m40C.lib"}[corner]
    cell = liberty.read(path).get_group("cell", dice_setuphold.CELL)
    arc = next(timing for timing in cell.get_group("pin", "Q").get_groups("timing")
               if liberty.unquote(timing["timing_type"]) == "rising_edge")
    clock_slews = list(arc.get_group("cell_rise").get_array("index_1")[0])
    delays = {1: arc.get_group("cell_rise").get_array("values"), 0: arc.get_group("cell_fall").get_array("values")}
    expected = {}
    for timing in cell.get_group("pin", "D").get_groups("timing"):
        for table in ("rise_constraint", "fall_constraint"):
            kind, edge = KINDS[liberty.unquote(timing["timing_type"]), table]
            found = timing.get_group(table)
            data, clock = found.get_array("index_1")[0], found.get_array("index_2")[0]
            for (row, column), value in np.ndenumerate(found.get_array("values")):
                captured = CAPTURES[kind, edge]
                expected[f"{kind}_{edge}_{row}{column}"] = (data[row]*NS, clock[column]*NS, value*NS,
                                                            delays[captured][clock_slews.index(clock[column]), 0]*NS)

    read, load = dice_setuphold.read_cases(path)
    assert len(read) == len(expected) == 36
    assert load == pytest.approx(arc.get_group("cell_rise").get_array("index_2")[0][0]*1e-12, rel=1e-12)
    for found in read:
        assert (found.data_slew, found.clock_slew, found.table, found.delay) == pytest.approx(expected[found.name],
                                                                                                rel=1e-12)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "pin D has no hold_rising timing groups"),
    ("timing_type : hold_rising;", "timing_type : setup_rising;", "pin D has 2 setup_rising timing groups"),
    ("0.059259, 0.093427, -0.170348", "0.059259, 0.0934-27, -0.170348",
     "hold_rising fall_constraint: values .*0.0934-27.* is not a table of numbers"),
    (Q_INDEX, Q_INDEX.replace("0.300000", "0.250000"),
     "pin Q cell_rise: CLK slew 0.3 ns of the constraint tables is not a point of its index_1"),
    ("fall_constraint (constraint_3x3)", "fall_constraint (constraint_2x2)",
     "setup_rising has no fall_constraint constraint_3x3"),
    ('"0.008203, 0.042372, -0.221404", \\\n            "-0.826697, -0.792529, -1.056304"',
     '"0.008203, 0.042372, -0.221404"',
     "hold_rising fall_constraint: values are 2 by 3, not 3 by 3"),
    ("cell_fall (delay_5x5)", "cell_rise (delay_5x5)", "has 2 cell_rise delay_5x5 groups"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit 1ps, not 1ns"),
], ids=["no-hold", "two-setups", "garbled-value", "clk-slew-not-in-q-index", "no-table", "short-table",
        "two-delay-tables", "time-unit"])
def test_a_liberty_without_what_the_bench_needs_is_refused(tmp_path, old, new, message):
    with pytest.raises(dice_setuphold.SetupHoldError, match=message):
        dice_setuphold.read_cases(edited(tmp_path, old, new))


def test_tables_with_different_indexes_are_refused(tmp_path):
    path = edited(tmp_path, TABLE_INDEX, '"0.020000, 0.300000, 3.000000"', last=True)
    with pytest.raises(dice_setuphold.SetupHoldError, match="indexes of hold_rising fall_constraint differ"):
        dice_setuphold.read_cases(path)


def test_a_missing_liberty_is_refused(tmp_path):
    with pytest.raises(dice_setuphold.SetupHoldError, match="cannot read .*none.lib"):
        dice_setuphold.read_cases(tmp_path/"none.lib")


def test_the_liberty_corners_are_those_of_the_characteriser():
    assert dice_setuphold.LIBERTY_CORNERS == characterise.LIBERTY_CORNERS


@pytest.mark.parametrize("corner", ["nokit", "ff_3v6_125"])
def test_a_corner_without_a_liberty_is_refused(corner):
    with pytest.raises(dice_setuphold.SetupHoldError, match=f"corner {corner} has no Liberty"):
        dice_setuphold.library_corner(corner)


# deck

def test_each_deck_has_one_instance_with_its_own_ideal_sources_and_2_ff():
    found, load = dice_setuphold.read_cases(FLOP)
    probe = dice_setuphold.probe(netlist.read(CDL, dice_setuphold.CELL))
    decks = {each.name: dice_setuphold.deck("* header", probe, VDD, each, load) for each in found}

    assert probe.ports == ("D", "CLK", "Q", "VDD", "VSS", "na", "nb", "nc", "nd", "x", "y")
    assert len(decks) == 36
    for each in found:
        deck = decks[each.name]
        assert bench.OPTIONS + "\n" in deck and ".tran 1e-11 " in deck
        assert deck.count("\nx") == 1 and deck.count("\nvd_") == 1 and deck.count("\nvclk_") == 1
        assert [line for line in deck.splitlines() if line[:1] == "r"] == ["run"]
        assert deck.count('echo "zidra: ') == len(dice_setuphold.measures(each, 0.0))
    deck = decks["hold_fall_21"]
    assert "\ncq_hold_fall_21 q_hold_fall_21 0 2e-15\n" in deck
    assert ("\nxhold_fall_21 d_hold_fall_21 clk_hold_fall_21 q_hold_fall_21 vdd 0 na_hold_fall_21 nb_hold_fall_21 "
            "nc_hold_fall_21 nd_hold_fall_21 x_hold_fall_21 y_hold_fall_21 zi_dicetspc_1_probe\n") in deck
    assert "\n.ic v(na_hold_rise_21)=0 v(nb_hold_rise_21)=3.3 v(nc_hold_rise_21)=0 v(nd_hold_rise_21)=3.3\n" in \
        decks["hold_rise_21"]
    assert "meas tran setup_rise_00_worst min v(q_setup_rise_00) from=" in decks["setup_rise_00"]
    assert "meas tran setup_fall_00_worst max v(q_setup_fall_00) from=" in decks["setup_fall_00"]


def test_q_is_watched_from_past_the_clk_to_q_delay_to_8_ns_after_the_clock():
    found = case("hold_fall_12")
    measures = dict(dice_setuphold.measures(found, 20e-9))
    assert measures["hold_fall_12_worst"] == f"min v(q_hold_fall_12) from={20e-9 + 1.1*found.delay:.6e} to=2.800000e-08"
    assert measures["hold_fall_12_x"] == "find v(x_hold_fall_12) at=2.800000e-08"
    assert measures["hold_fall_12_before"] == f"find v(q_hold_fall_12) at={20e-9 - 3.5e-9/0.6/2:.6e}"


# as a bench

def bench_env(monkeypatch, tmp_path, corner="tt"):
    signoff_bench_env(monkeypatch, tmp_path, "tt", CDL)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    library = tmp_path/"lib"
    library.mkdir()
    (library/"zidra_tt_3p30V_25C.lib").write_text(FLOP.read_text())
    monkeypatch.setattr(dice_setuphold, "LIBRARY", library)
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")


def test_bench_outside_signoff_fails_plainly(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert dice_setuphold.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_bench_without_a_corner_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert dice_setuphold.main([]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_bench_prints_no_failure_when_every_case_captures(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    assert dice_setuphold.main([]) == 0
    assert capsys.readouterr().out == "failed = 0\n"
    assert len(list((tmp_path/"run").glob("*/*.sp"))) == 36


def test_bench_prints_a_note_for_each_failing_case(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setenv("STUB_SHARES", "hold_fall_22_x=0.2,setup_rise_01_worst=0.4")
    assert dice_setuphold.main([]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "note: setup D rising, D 20 ps, CLK 300 ps: table -270.1 ps, tested -248.1 ps: "
        "Q crossed back to 1.320 V after the limit",
        "note: hold D falling, D 3500 ps, CLK 3500 ps: table -1056.3 ps, tested -1003.5 ps: x at 0.660 V at the end",
        "failed = 2"]


def test_bench_with_a_write_that_did_not_land_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setenv("STUB_SHARES", "setup_fall_10_before=0.5")
    assert dice_setuphold.main([]) == 1
    assert "setup_fall_10: the write of 1 did not land" in capsys.readouterr().err


def test_bench_with_garbled_ngspice_output_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setenv("STUB_OUTPUT", str(CASES/"garbled.out"))
    assert dice_setuphold.main([]) == 1
    error = capsys.readouterr().err
    assert error.startswith("dice_setuphold: ") and "setup_rise_00_worst printed '3.2-9871'" in error


def test_bench_with_a_missing_measure_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setenv("STUB_OMIT", "hold_rise_12_nd")
    assert dice_setuphold.main([]) == 1
    assert "printed no value for hold_rise_12_nd" in capsys.readouterr().err


def test_bench_at_an_unknown_corner_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path, corner="nokit")
    assert dice_setuphold.main([]) == 1
    assert "corner nokit has no Liberty" in capsys.readouterr().err


def test_bench_at_a_supply_other_than_the_liberty_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert dice_setuphold.main([]) == 1
    assert "runs at 3 V, but corner tt's Liberty is at 3.3 V" in capsys.readouterr().err


def test_bench_with_a_missing_liberty_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setattr(dice_setuphold, "LIBRARY", tmp_path/"none")
    assert dice_setuphold.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_signoff_runs_the_bench_at_the_liberty_corners():
    config = tomllib.loads((ROOT/"signoff"/"zidra.toml").read_text())
    entry = next(each for each in config["bench"] if each["name"] == "dice_setuphold")
    spec = next(each for each in config["spec"] if each["name"] == "dice_setuphold_captures")

    assert entry["command"] == "${ZIDRA_PYTHON:-python3} -m zidra.char.dice_setuphold"
    assert entry["cell"] == dice_setuphold.CELL
    assert spec["figure"] == "dice_setuphold.failed" and spec["max"] == 0
    assert spec["corners"] == ["tt", "ss", "ff"]
