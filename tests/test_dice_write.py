import shutil
from pathlib import Path

import pytest

from tests.stubs import signoff_bench_env
from zidra.char import dice_write, netlist

ROOT = Path(__file__).resolve().parents[1]
CDL = ROOT/"cells"/"zi_dicetspc_1.cdl"
LEVELS = {"nb_w0": 2.6, "nd_w0": 1.6, "nb_w1": 0.4, "nd_w1": 0.5, "vm_na": 1.0, "vm_nc": 1.0}


def key_cell() -> netlist.Subckt:
    return netlist.read(CDL, dice_write.CELL)


# margins

def test_margin_is_the_lower_node_above_the_switching_point_for_a_write_of_0():
    assert dice_write.margins(LEVELS)["margin_w0"] == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("nb, nd", [(1.6, 2.6), (2.6, 1.6)], ids=["nb-low", "nd-low"])
def test_write_of_0_takes_the_lower_node_in_either_order(nb, nd):
    values = LEVELS | {"nb_w0": nb, "nd_w0": nd}
    assert dice_write.margins(values)["margin_w0"] == pytest.approx(0.6, abs=1e-12)


@pytest.mark.parametrize("nb, nd", [(0.4, 0.5), (0.5, 0.4)], ids=["nd-high", "nb-high"])
def test_write_of_1_takes_the_higher_node_in_either_order(nb, nd):
    values = LEVELS | {"nb_w1": nb, "nd_w1": nd}
    assert dice_write.margins(values)["margin_w1"] == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("na, nc", [(0.9, 1.1), (1.1, 0.9)], ids=["na-low", "nc-low"])
def test_switching_points_take_the_worse_reader_for_each_write(na, nc):
    margins = dice_write.margins(LEVELS | {"vm_na": na, "vm_nc": nc})
    assert margins["margin_w0"] == pytest.approx(1.6 - 1.1, abs=1e-12)
    assert margins["margin_w1"] == pytest.approx(0.9 - 0.5, abs=1e-12)


@pytest.mark.parametrize("w0, w1, least", [(2.0, 0.7, 0.3), (1.2, 0.3, 0.2)], ids=["w1-worse", "w0-worse"])
def test_margin_v_is_the_worse_write(w0, w1, least):
    values = LEVELS | {"nd_w0": w0, "nd_w1": w1}
    margins = dice_write.margins(values)
    assert margins["margin_v"] == pytest.approx(least, abs=1e-12)
    assert margins["margin_v"] == min(margins["margin_w0"], margins["margin_w1"])


def test_margin_refuses_a_missing_level():
    values = dict(LEVELS)
    del values["nd_w1"]
    with pytest.raises(KeyError):
        dice_write.margins(values)


# decks

def test_opened_copy_holds_the_gates_that_oppose_a_write():
    opened, probe = dice_write.cells(key_cell())
    gates = {device.name: device.gate for device in opened.devices}

    assert opened.ports[-2:] == ("na_held", "nc_held")
    assert (gates["XM10"], gates["XM11"], gates["XM16"], gates["XM17"]) == ("na_held", "nc_held", "nc_held", "na_held")
    assert (gates["XM12"], gates["XM13"], gates["XM14"], gates["XM15"]) == ("nd", "nb", "nb", "nd")
    assert probe.ports[-4:] == ("na", "nb", "nc", "nd")


@pytest.mark.parametrize("write, held, data, start", [("w0", 3.3, 0.0, 0.0), ("w1", 0.0, 3.3, 3.3)])
def test_write_deck_starts_from_the_other_stored_value(write, held, data, start):
    opened, _ = dice_write.cells(key_cell())
    deck = dice_write.write_deck("* header", opened, 3.3, write)

    assert f"vna na_held 0 {held}" in deck and f"vnc nc_held 0 {held}" in deck
    assert f"vd d 0 {data}" in deck
    assert f".ic v(nb)={start} v(nd)={start}" in deck


def test_cells_refuse_a_netlist_with_other_ports():
    cell = key_cell()
    swapped = netlist.Subckt(cell.name, ("CLK", "D", "Q", "VDD", "VSS"), cell.devices, cell.others)
    with pytest.raises(netlist.NetlistError, match="not D CLK Q VDD VSS"):
        dice_write.cells(swapped)


# as a bench

def bench_env(monkeypatch, tmp_path, corner="tt", netlist_path=CDL):
    signoff_bench_env(monkeypatch, tmp_path, corner, netlist_path)


def test_bench_prints_the_margin_at_tt(monkeypatch, tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    bench_env(monkeypatch, tmp_path)

    assert dice_write.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    margin = float(printed["margin_v"])
    assert margin == min(float(printed["margin_w0"]), float(printed["margin_w1"]))
    assert 0.3 < margin < 1.0
    # write of 0 lifts nb near the rail and nd about a threshold lower through the equaliser
    assert float(printed["nb_w0"]) > float(printed["nd_w0"]) + 0.5


def test_bench_outside_signoff_fails_plainly(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert dice_write.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path, netlist_path=tmp_path/"none.spice")
    assert dice_write.main([]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_bench_with_a_garbled_header_fails(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    (tmp_path/"header.spice").write_text(".lib /nonexistent/nokit.lib mos_tt\n")
    assert dice_write.main([]) == 1
    assert capsys.readouterr().err.startswith("dice_write: ")
