import math
import shutil
from pathlib import Path

import pytest

from stubs import put_stub_on_path
from tests.stubs import signoff_bench_env
from zidra.char import dice_retention, netlist, spice

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT/"cells"/"zi_dicetspc_1.cdl"
CASES = Path(__file__).parent/"cases"/"dice_retention"
VDD = 3.6


def key_cell() -> netlist.Subckt:
    return netlist.read(CDL, dice_retention.CELL)


def wave(case: str, lost: float | None = None, stop: float = 100e-6) -> dict[str, list[float]]:
    stored, _ = dice_retention.CASES[case]
    held = dice_retention.levels(stored)
    flipped = dice_retention.levels(1 - stored)
    points = [(0.0, flipped), (3e-9, held)]
    if lost is not None:
        points += [(lost - 1e-9, held), (lost + 1e-9, flipped), (stop, flipped)]
    else:
        points += [(stop, held)]
    columns = {"time": [time for time, _ in points]}
    for node in dice_retention.NODES:
        columns[node] = [VDD*levels[node] for _, levels in points]
    return columns


# loss and capture

@pytest.mark.parametrize("case", list(dice_retention.CASES))
def test_loss_is_the_mid_rail_crossing_after_the_capture(case):
    assert dice_retention.lost_at(wave(case, lost=40e-6), case, VDD) == pytest.approx(40e-6, rel=1e-9)


def test_a_held_value_has_no_loss():
    assert dice_retention.lost_at(wave("q1_d0"), "q1_d0", VDD) is None


def test_the_first_node_to_cross_sets_the_loss():
    early = wave("q0_d1", lost=40e-6)
    early["nd"][2] = 0.25*VDD
    time = early["time"]

    assert dice_retention.lost_at(early, "q0_d1", VDD) == pytest.approx(time[1] + (time[2] - time[1])*2/3, rel=1e-9)


def test_a_node_that_stops_short_of_mid_rail_has_not_lost():
    drifting = wave("q1_d1")
    drifting["nb"][-1] = 0.45*VDD
    assert dice_retention.lost_at(drifting, "q1_d1", VDD) is None


def test_a_failed_capture_is_an_error():
    missed = wave("q1_d0")
    missed["nb"][1:] = [0.5*VDD]*(len(missed["nb"]) - 1)
    with pytest.raises(dice_retention.RetentionError, match="1 was not captured; nb is at 1.800 V"):
        dice_retention.check_capture(missed, "q1_d0", VDD)


# summary

@pytest.mark.parametrize("q0, q1", [(40e-6, 90e-6), (90e-6, 40e-6)], ids=["q0-worse", "q1-worse"])
def test_held_time_is_the_lesser_stored_value(q0, q1):
    held = {"q0_d0": 500e-6, "q0_d1": q0, "q1_d0": q1, "q1_d1": 700e-6}
    values = dice_retention.summary(held)

    assert values["held_us_q0"] == pytest.approx(q0*1e6)
    assert values["held_us_q1"] == pytest.approx(q1*1e6)
    assert values["held_us"] == pytest.approx(40.0)


@pytest.mark.parametrize("d0, d1", [(30e-6, 80e-6), (80e-6, 30e-6)], ids=["d0-worse", "d1-worse"])
def test_each_stored_value_takes_the_worse_data(d0, d1):
    held = {"q0_d0": d0, "q0_d1": d1, "q1_d0": 900e-6, "q1_d1": 900e-6}
    assert dice_retention.summary(held)["held_us_q0"] == pytest.approx(30.0)


# search

def fake_simulate(coarse, true):
    def simulate(header, probe, vdd, folder, stops, points):
        if points == dice_retention.COARSE_POINTS:
            return {case: coarse.get(case) for case in stops}
        return {case: true[case] if true.get(case, stop) < stop else None for case, stop in stops.items()}
    return simulate


def test_a_value_held_past_the_ceiling_is_reported_as_the_ceiling(monkeypatch, tmp_path):
    monkeypatch.setattr(dice_retention, "simulate", fake_simulate({}, {}))
    held = dice_retention.measure("* header", key_cell(), VDD, tmp_path)

    assert held == {case: dice_retention.CEILING for case in dice_retention.CASES}
    assert len(dice_retention.notes(held)) == 4
    assert dice_retention.summary(held)["held_us"] == pytest.approx(1000.0)


def test_the_fine_run_sets_the_held_time(monkeypatch, tmp_path):
    monkeypatch.setattr(dice_retention, "simulate", fake_simulate({"q1_d0": 9.6e-6}, {"q1_d0": 10.5e-6}))
    held = dice_retention.measure("* header", key_cell(), VDD, tmp_path)

    assert held["q1_d0"] == 10.5e-6
    assert dice_retention.notes(held) == [f"note: {case} held to the ceiling of 1000 us, which is reported in its place"
                                          for case in ("q0_d0", "q0_d1", "q1_d1")]


def test_a_fine_run_past_the_ceiling_is_capped(monkeypatch, tmp_path):
    monkeypatch.setattr(dice_retention, "simulate", fake_simulate({"q0_d1": 990e-6}, {"q0_d1": 1020e-6}))
    held = dice_retention.measure("* header", key_cell(), VDD, tmp_path)

    assert held["q0_d1"] == dice_retention.CEILING
    assert any(line.startswith("note: q0_d1") for line in dice_retention.notes(held))


def test_a_fine_run_that_holds_to_its_end_is_repeated_over_twice_the_span(monkeypatch, tmp_path):
    monkeypatch.setattr(dice_retention, "simulate", fake_simulate({"q1_d0": 1.0e-6}, {"q1_d0": 2.7e-6}))
    assert dice_retention.measure("* header", key_cell(), VDD, tmp_path)["q1_d0"] == 2.7e-6


def test_a_loss_that_the_fine_run_does_not_repeat_is_an_error(monkeypatch, tmp_path):
    monkeypatch.setattr(dice_retention, "simulate", fake_simulate({"q1_d0": 9.6e-6}, {}))
    with pytest.raises(dice_retention.RetentionError, match="fine runs held it to 76.800 us"):
        dice_retention.measure("* header", key_cell(), VDD, tmp_path)


# waveform

def test_read_wave_refuses_a_garbled_row():
    with pytest.raises(spice.SpiceError, match="garbled_wave.txt:4: .* is not a row of 6 numbers"):
        dice_retention.read_wave(CASES/"garbled_wave.txt", 1e-3)


def test_read_wave_refuses_a_run_that_stops_early():
    with pytest.raises(spice.SpiceError, match="ends at 4.1e-06 s, short of 0.001 s"):
        dice_retention.read_wave(CASES/"short_wave.txt", 1e-3)


def test_read_wave_reads_a_whole_run():
    columns = dice_retention.read_wave(CASES/"short_wave.txt", 4.1e-6)
    assert columns["time"][-1] == 4.1e-6 and columns["nb"][-1] == 1.2945e-5


def test_deck_captures_from_the_other_value_and_parks_clk_high():
    probe = dice_retention.probe_cell(key_cell())
    deck = dice_retention.deck("* header", probe, VDD, "q1_d0", 1e-3, 2000)

    assert ".ic v(q)=0.0 v(na)=0.0 v(nb)=3.6 v(nc)=0.0 v(nd)=3.6" in deck
    assert "vclk clk 0 pwl(0 0 2e-09 0 2.1e-09 3.6)" in deck
    assert "vd d 0 pwl(0 3.6 7e-09 3.6 7.1e-09 0.0)" in deck
    assert ".tran 10p 0.001 0 5e-07" in deck


def test_probe_cell_refuses_a_netlist_with_other_ports():
    cell = key_cell()
    swapped = netlist.Subckt(cell.name, ("CLK", "D", "Q", "VDD", "VSS"), cell.devices, cell.others)
    with pytest.raises(netlist.NetlistError, match="not D CLK Q VDD VSS"):
        dice_retention.probe_cell(swapped)


# as a bench

def bench_env(monkeypatch, tmp_path, corner="ff_3v6_125", netlist_path=CDL):
    signoff_bench_env(monkeypatch, tmp_path, corner, netlist_path)


def printed(text: str) -> dict[str, float]:
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines()
                                                     if not line.startswith("note: "))}


def test_bench_outside_signoff_fails_plainly(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert dice_retention.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path, netlist_path=tmp_path/"none.spice")
    assert dice_retention.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_bench_with_garbled_ngspice_output_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")
    monkeypatch.setenv("STUB_OUTPUT", str(CASES/"garbled.out"))

    assert dice_retention.main([]) == 1
    error = capsys.readouterr().err
    assert error.startswith("dice_retention: ") and "printed no value for q_end" in error


def test_bench_with_a_garbled_waveform_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")
    monkeypatch.setenv("STUB_WAVE", str(CASES/"garbled_wave.txt"))

    assert dice_retention.main([]) == 1
    assert "is not a row of 6 numbers" in capsys.readouterr().err


def test_a_run_stopped_on_its_timestep_is_repeated_once_with_a_shorter_step(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")
    monkeypatch.setenv("STUB_TIMESTEP", "first")
    monkeypatch.setenv("STUB_LOSS", "q1_d0=12e-6")

    assert dice_retention.main([]) == 0
    assert printed(capsys.readouterr().out)["held_us"] == pytest.approx(12.0, abs=1e-3)
    retried = sorted(tmp_path.glob("run/**/q1_d0_retry/q1_d0.sp"))
    first = (retried[0].parent.parent/"q1_d0"/"q1_d0.sp").read_text()
    step = lambda text: float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[-1])
    assert step(retried[0].read_text()) == pytest.approx(step(first)/dice_retention.RETRY_POINTS, rel=1e-3)


def test_a_run_stopped_on_its_timestep_twice_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")
    monkeypatch.setenv("STUB_TIMESTEP", "always")

    assert dice_retention.main([]) == 1
    assert "q0_d0_retry" in capsys.readouterr().err


def test_bench_prints_the_ceiling_with_notes_when_nothing_is_lost(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")

    assert dice_retention.main([]) == 0
    out = capsys.readouterr().out
    assert printed(out)["held_us"] == 1000.0
    assert sum(line.startswith("note: ") for line in out.splitlines()) == 4


@pytest.mark.parametrize("losses, least", [("q0_d1=40e-6,q1_d0=90e-6", 40.0), ("q0_d1=90e-6,q1_d0=40e-6", 40.0)],
                         ids=["q0-worse", "q1-worse"])
def test_bench_prints_the_lesser_loss(monkeypatch, tmp_path, capsys, losses, least):
    bench_env(monkeypatch, tmp_path)
    put_stub_on_path(tmp_path, monkeypatch, "ngspice", CASES/"ngspice_stub.py")
    monkeypatch.setenv("STUB_LOSS", losses)

    assert dice_retention.main([]) == 0
    values = printed(capsys.readouterr().out)
    assert values["held_us"] == pytest.approx(least, abs=1e-3)
    assert {values["held_us_q0_d1"], values["held_us_q1_d0"]} == {40.0, 90.0}


# on the schematic at ff_3v6_125

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("retention")
    header = spice.header(spice.corners()["ff_3v6_125"], [])
    (folder/"header.spice").write_text(header)
    return folder, dice_retention.measure(header, key_cell(), VDD, folder/"run")


def test_bench_at_ff_3v6_125_loses_1_with_d_low(schematic_run):
    _, held = schematic_run
    values = dice_retention.summary(held)

    # x floats low with D low and M2's leakage lifts it until M5 drains y
    assert values["held_us"] == values["held_us_q1_d0"]
    assert 5 < values["held_us"] < 20
    assert values["held_us_q0"] == 1000.0


def charge_balance_deck(header: str, probe: netlist.Subckt, vdd: float) -> str:
    return f"""* {probe.name}: leakage, capacitance and trip of x and y, 1 stored, CLK high, D low
{header}
{probe.text()}
vvdd vdd 0 {vdd}
vclk clk 0 {vdd}
vd d 0 0
vx x 0 dc 0.15 ac 0
vy y 0 dc 2.4 ac 0
.nodeset v(na)={vdd} v(nb)=0 v(nc)={vdd} v(nd)=0
xdut d clk q vdd 0 na nb nc nd x y {probe.name}
.control
op
let ix = i(vx)
echo "zidra: ix = $&ix"
alter vx ac=1
ac lin 1 1meg 1meg
let cx = -imag(i(vx))/(2*pi*1e6)
let cxy = imag(i(vy))/(2*pi*1e6)
echo "zidra: cx = $&cx"
echo "zidra: cxy = $&cxy"
alter vx ac=0
alter vy ac=1
ac lin 1 1meg 1meg
let cy = -imag(i(vy))/(2*pi*1e6)
echo "zidra: cy = $&cy"
alter vx dc=0.25
op
let i25 = -i(vy)
echo "zidra: i25 = $&i25"
alter vx dc=0.3
op
let i30 = -i(vy)
echo "zidra: i30 = $&i30"
dc vy {vdd} 0 -0.001
meas dc ytrip when v(nb)={vdd/2} rise=1
echo "zidra: ytrip = $&ytrip"
.endc
.end
"""


def test_held_time_agrees_with_a_charge_balance(schematic_run):
    folder, held = schematic_run
    probe = netlist.expose(key_cell(), ["na", "nb", "nc", "nd", "x", "y"], "zi_dicetspc_1_nodes")
    header = (folder/"header.spice").read_text()
    found = spice.run(spice.Job("balance", charge_balance_deck(header, probe, VDD),
                                ["ix", "cx", "cxy", "cy", "i25", "i30", "ytrip"]), folder/"balance")

    # M5 drains y's charge in about one e-folding time of its current while x rises
    slope = 0.05/math.log(found["i30"]/found["i25"])
    efold = slope*found["cx"]/found["ix"]
    charge_y = found["cy"]*(VDD - found["ytrip"])
    x_lost = 0.3 + slope*math.log(charge_y/efold/found["i30"])

    # x also takes up the charge that y's fall couples in through M5's gate-drain overlap
    estimate = (found["cx"]*x_lost + found["cxy"]*(VDD - found["ytrip"]))/found["ix"]
    assert 0.5 < estimate/held["q1_d0"] < 2, f"estimate {estimate*1e6:.2f} us against {held['q1_d0']*1e6:.2f} us"
