import tomllib
from pathlib import Path

import pytest

from tests.stubs import put_stub_on_path, signoff_bench_env
from zidra.char import dice_clk_fall, liberty, netlist

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT/"cells"/"zi_dicetspc_1.cdl"
CASES = Path(__file__).parent/"cases"/"dice_clk_fall"
FLOP = CASES/"flop.lib"
VDD = 3.6
NS = 1e-9
SLEWS = [0.02e-9, 0.08e-9, 0.3e-9, 1.0e-9, 3.5e-9]
LIMIT = "clock : true;\n      max_transition : 3.5;"
INDEX = '"0.020000, 0.080000, 0.300000, 1.000000, 3.500000"'


def edited(tmp_path: Path, old: str, new: str, name: str = "flop.lib", last: bool = False) -> Path:
    text = FLOP.read_text()
    assert old in text
    if last:
        before, _, after = text.rpartition(old)
        text = before + new + after
    else:
        text = text.replace(old, new)
    path = tmp_path/name
    path.write_text(text)
    return path


def timeline(hold: float = 1.5e-9) -> list[dice_clk_fall.Case]:
    cases, _, _ = dice_clk_fall.timeline(SLEWS, hold)
    return cases


def case(stored: int, slew: float) -> dice_clk_fall.Case:
    return next(found for found in timeline() if found.stored == stored and round(found.slew/NS, 3) == slew)


def measured(case: dice_clk_fall.Case, **shares: float) -> dict[str, float]:
    values = {f"{case.name}_q_before": VDD*(1 - case.stored), f"{case.name}_q_capture": VDD*case.stored,
              f"{case.name}_q_worst": VDD*case.stored}
    values |= {f"{case.name}_{node}": VDD*level for node, level in dice_clk_fall.levels(case.stored).items()}
    return values | {f"{case.name}_{name}": VDD*share for name, share in shares.items()}


def results(lost=()) -> dict[dice_clk_fall.Case, bool]:
    return {found: (found.stored, round(found.slew/NS, 3)) not in lost for found in timeline()}


# liberty

def test_slews_are_the_clk_to_q_index():
    assert dice_clk_fall.clock_slews(FLOP) == pytest.approx(SLEWS, rel=1e-9)


def test_slews_stop_at_clk_max_transition(tmp_path):
    path = edited(tmp_path, LIMIT, LIMIT.replace("3.5", "1.0"))
    assert dice_clk_fall.clock_slews(path) == pytest.approx(SLEWS[:4], rel=1e-9)


def test_slews_of_the_committed_typical_agree_with_the_liberty_reader():
    path = dice_clk_fall.LIBRARY/dice_clk_fall.TYPICAL
    cell = liberty.read(path).get_group("cell", dice_clk_fall.CELL)
    arc = next(timing for timing in cell.get_group("pin", "Q").get_groups("timing")
               if liberty.unquote(timing["timing_type"]) == "rising_edge")
    limit = float(cell.get_group("pin", "CLK")["max_transition"])
    index = [slew*NS for slew in arc.get_group("cell_rise").get_array("index_1")[0] if slew <= limit]

    assert dice_clk_fall.clock_slews(path) == pytest.approx(index, rel=1e-9)


def test_slews_refuse_a_liberty_without_the_index():
    with pytest.raises(dice_clk_fall.ClkFallError, match="no_index.lib: zi_dicetspc_1 pin Q cell_rise has no index_1"):
        dice_clk_fall.clock_slews(CASES/"no_index.lib")


@pytest.mark.parametrize("old, new, message", [
    (LIMIT, "clock : true;", "pin CLK has no max_transition"),
    (LIMIT, LIMIT.replace("3.5", "0.01"), "no clock slew"),
    (LIMIT, LIMIT.replace("3.5", "fast"), "'fast' is not a number"),
    (LIMIT, LIMIT + "\n      max_transition : 1.0;", "pin CLK has 2 max_transition attributes"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "pin Q has no rising_edge timing groups"),
    ("cell (zi_dicetspc_1)", "cell (zi_dicetspc_2)", "has no cell zi_dicetspc_1"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit 1ps, not 1ns"),
    ("  }\n}\n", "  }\n", "flop.lib is not valid Liberty"),
], ids=["no-max-transition", "max-transition-below-index", "garbled-max-transition", "two-max-transitions",
        "no-arc", "no-cell", "time-unit", "not-liberty"])
def test_slews_refuse_a_liberty_without_what_they_need(tmp_path, old, new, message):
    with pytest.raises(dice_clk_fall.ClkFallError, match=message):
        dice_clk_fall.clock_slews(edited(tmp_path, old, new))


def test_slews_refuse_tables_with_unequal_indexes(tmp_path):
    path = edited(tmp_path, INDEX, '"0.020000, 0.080000, 0.300000, 1.000000"', last=True)
    with pytest.raises(dice_clk_fall.ClkFallError, match="different clock slews"):
        dice_clk_fall.clock_slews(path)


def test_slews_refuse_a_missing_file(tmp_path):
    with pytest.raises(dice_clk_fall.ClkFallError, match="cannot read .*none.lib"):
        dice_clk_fall.clock_slews(tmp_path/"none.lib")


def test_hold_of_the_committed_files_agrees_with_the_liberty_reader():
    paths = [dice_clk_fall.LIBRARY/name for name in dice_clk_fall.LIBERTIES]
    holds = []
    for path in paths:
        cell = liberty.read(path).get_group("cell", dice_clk_fall.CELL)
        holds += [timing.get_group(edge).get_array("values").max()
                  for timing in cell.get_group("pin", "D").get_groups("timing")
                  if liberty.unquote(timing["timing_type"]) == "hold_rising"
                  for edge in ("rise_constraint", "fall_constraint")]

    assert len(holds) == 2*len(paths)
    assert dice_clk_fall.largest_hold(paths) == pytest.approx(max(holds)*NS, rel=1e-9)


@pytest.mark.parametrize("late_first", [True, False], ids=["late-first", "late-last"])
def test_hold_takes_the_larger_file_in_either_order(tmp_path, late_first):
    late = edited(tmp_path, "1.487705", "2.250000", "late.lib")
    paths = [late, FLOP] if late_first else [FLOP, late]
    assert dice_clk_fall.largest_hold(paths) == pytest.approx(2.25e-9, rel=1e-9)


def test_hold_reads_both_edges(tmp_path):
    path = edited(tmp_path, '"-0.950875, -0.758572"', '"-0.950875, 1.900000"')
    assert dice_clk_fall.largest_hold([path]) == pytest.approx(1.9e-9, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "pin D has no hold_rising timing group"),
    ('"0.249132, 0.246842"', '"0.249132, -"', 'rise_constraint: values "0.249132, -", .* is not a table of numbers'),
], ids=["no-hold", "garbled-value"])
def test_hold_refuses_a_liberty_without_it(tmp_path, old, new, message):
    with pytest.raises(dice_clk_fall.ClkFallError, match=message):
        dice_clk_fall.largest_hold([FLOP, edited(tmp_path, old, new)])


# timeline

@pytest.mark.parametrize("hold, delay", [(1.7e-9, 2.7e-9), (0.5e-9, 2e-9)], ids=["late-hold", "early-hold"])
def test_d_moves_a_nanosecond_after_the_hold_and_never_before_2_ns(hold, delay):
    cases, _, clock = dice_clk_fall.timeline(SLEWS, hold)
    fast = SLEWS[0]/0.6
    rises = [start + fast/2 for start, ramp, level in clock if level == 1]
    for found, write, capture in zip(cases, rises[::2], rises[1::2]):
        assert write < capture < found.capture
        assert found.move - capture == pytest.approx(delay, abs=1e-15)
        assert found.move - found.capture == pytest.approx(0.5e-9, abs=1e-15)


def test_clk_falls_2_ns_after_d_with_the_slew_as_20_to_80_percent():
    cases, data, clock = dice_clk_fall.timeline(SLEWS, 1.5e-9)
    falls = [(start, ramp) for start, ramp, level in clock if level == 0][1::2]
    moves = [(start, ramp) for start, ramp, level in data if start in {found.move for found in cases}]
    for found, (fall, ramp), (move, data_ramp) in zip(cases, falls, moves):
        assert data_ramp == pytest.approx(0.5e-9, rel=1e-9)
        assert fall == pytest.approx(move + data_ramp + 2e-9, abs=1e-15)
        assert ramp == pytest.approx(found.slew/0.6, rel=1e-9)
        assert found.judge == pytest.approx(fall + ramp + 5e-9, abs=1e-15)


def test_each_capture_follows_a_write_of_the_other_value():
    cases, data, clock = dice_clk_fall.timeline(SLEWS, 1.5e-9)
    assert len(cases) == 2*len(SLEWS) and len(clock) == 4*len(cases)
    rises = [start for start, _, level in clock if level == 1]
    for found, write, capture in zip(cases, rises[::2], rises[1::2]):
        before = [level for start, _, level in data if start < write][-1:] or [0]
        assert before == [1 - found.stored]
        assert [level for start, _, level in data if write < start < capture] == [found.stored]


def test_deck_drives_through_50_ohm_and_loads_q_with_10_ff():
    probe = dice_clk_fall.probe_cell(netlist.read(CDL, dice_clk_fall.CELL))
    deck = dice_clk_fall.deck("* header", probe, VDD, SLEWS, 1.5e-9)

    assert "rd d_source d 50\n" in deck and "rclk clk_source clk 50\n" in deck
    assert "cq q 0 1e-14\n" in deck
    assert ".ic v(q)=0 v(na)=0 v(nb)=3.6 v(nc)=0 v(nd)=3.6\n" in deck
    assert deck.count('echo "zidra: ') == 8*len(SLEWS)*2
    assert "meas tran q1_s4_q_worst min v(q) from=" in deck and "meas tran q0_s4_q_worst max v(q) from=" in deck


# judgement

@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("node", dice_clk_fall.NODES)
@pytest.mark.parametrize("off, kept", [(0.099, True), (0.101, False)], ids=["inside", "outside"])
def test_a_node_10_percent_off_its_level_decides_the_case(stored, node, off, kept):
    found = case(stored, 3.5)
    level = dice_clk_fall.levels(stored)[node]
    share = level - off if level else off
    assert dice_clk_fall.held(found, measured(found, **{node: share}), VDD) is kept


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("worst, kept", [(0.49, True), (0.51, False)], ids=["short-of-mid-rail", "across-mid-rail"])
def test_q_crossing_mid_rail_is_a_loss_even_when_it_recovers(stored, worst, kept):
    found = case(stored, 1.0)
    share = 1 - worst if stored else worst
    assert dice_clk_fall.held(found, measured(found, q_worst=share), VDD) is kept


def test_a_failed_capture_is_an_error():
    found = case(1, 0.3)
    with pytest.raises(dice_clk_fall.ClkFallError, match="q1_s2: 1 was not captured; q is at 3.200 V 0.5 ns before D"):
        dice_clk_fall.held(found, measured(found, q_capture=3.2/VDD), VDD)


def test_a_write_before_the_capture_that_did_not_land_is_an_error():
    found = case(0, 3.5)
    with pytest.raises(dice_clk_fall.ClkFallError, match="q0_s4: the write of 1 before the capture did not land"):
        dice_clk_fall.held(found, measured(found, q_before=0.85), VDD)


# summary

@pytest.mark.parametrize("lost, held_ns", [
    ({(1, 3.5)}, 1.0),
    ({(0, 3.5)}, 1.0),
    ({(0, 0.08)}, 0.02),
    ({(1, 0.02)}, 0.0),
    ({(1, 1.0), (0, 0.3)}, 0.08),
    ({(1, 0.3), (0, 1.0)}, 0.08),
    (set(), 3.5),
], ids=["q1-large", "q0-large", "q0-small-large-held", "smallest", "q1-larger", "q0-larger", "none"])
def test_held_ns_is_the_largest_slew_held_at_and_below(lost, held_ns):
    assert dice_clk_fall.summary(results(lost))["held_ns"] == pytest.approx(held_ns)


def test_held_ns_per_stored_value():
    values = dice_clk_fall.summary(results({(1, 3.5), (0, 0.3)}))
    assert values == pytest.approx({"held_ns": 0.08, "held_ns_q0": 0.08, "held_ns_q1": 1.0})


def test_a_note_for_each_case():
    lines = dice_clk_fall.notes(results({(1, 3.5)}))
    assert len(lines) == 10
    assert lines[0] == "note: q1 slew 3.5 ns: lost" and lines[-1] == "note: q0 slew 0.02 ns: held"


# as a bench

def bench_env(monkeypatch, tmp_path, netlist_path=CDL):
    signoff_bench_env(monkeypatch, tmp_path, "ff_3v6_125", netlist_path)
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")


def printed(text: str) -> dict[str, float]:
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines()
                                                     if not line.startswith("note: "))}


def test_bench_outside_signoff_fails_plainly(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert dice_clk_fall.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_bench_prints_held_ns_and_a_note_per_case(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    assert dice_clk_fall.main([]) == 0
    out = capsys.readouterr().out
    assert printed(out) == {"held_ns": 3.5, "held_ns_q0": 3.5, "held_ns_q1": 3.5}
    assert sum(line.startswith("note: ") for line in out.splitlines()) == 10
    assert len(list((tmp_path/"run").glob("*/*.sp"))) == 1


def test_bench_prints_the_slew_below_a_loss(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setenv("STUB_SHARES", "q1_s4_q_worst=0,q1_s4_q=0,q1_s4_na=0,q1_s4_nb=1,q1_s4_nc=0,q1_s4_nd=1")
    assert dice_clk_fall.main([]) == 0
    out = capsys.readouterr().out
    assert printed(out)["held_ns"] == 1.0
    assert "note: q1 slew 3.5 ns: lost" in out.splitlines()


def test_bench_with_garbled_ngspice_output_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setenv("STUB_OUTPUT", str(CASES/"garbled.out"))
    assert dice_clk_fall.main([]) == 1
    error = capsys.readouterr().err
    assert error.startswith("dice_clk_fall: ") and "q1_s0_q_worst printed '3.42-931'" in error


def test_bench_with_a_missing_measure_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setenv("STUB_OMIT", "q0_s3_nd")
    assert dice_clk_fall.main([]) == 1
    assert "printed no value for q0_s3_nd" in capsys.readouterr().err


def test_bench_with_a_liberty_without_the_index_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    library = tmp_path/"lib"
    library.mkdir()
    for name in dice_clk_fall.LIBERTIES:
        (library/name).write_text((CASES/"no_index.lib").read_text())
    monkeypatch.setattr(dice_clk_fall, "LIBRARY", library)
    assert dice_clk_fall.main([]) == 1
    assert "pin Q cell_rise has no index_1" in capsys.readouterr().err


def test_bench_with_a_missing_liberty_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setattr(dice_clk_fall, "LIBRARY", tmp_path/"lib")
    assert dice_clk_fall.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_signoff_runs_the_bench_with_a_3_5_ns_row_at_every_corner():
    config = tomllib.loads((ROOT/"signoff"/"zidra.toml").read_text())
    bench = next(entry for entry in config["bench"] if entry["name"] == "dice_clk_fall")
    spec = next(entry for entry in config["spec"] if entry["name"] == "dice_clk_fall")

    assert bench["command"] == "${ZIDRA_PYTHON:-python3} -m zidra.char.dice_clk_fall" and bench["cell"] == dice_clk_fall.CELL
    assert spec["figure"] == "dice_clk_fall.held_ns" and spec["min"] == 3.5 and "corners" not in spec
