from pathlib import Path

import pytest

from zidra.char import netlist

CASES = Path(__file__).parent/"cases"/"netlist"
ROOT = Path(__file__).resolve().parents[1]


# reading

def test_cdl_devices_become_subcircuit_calls():
    cell = netlist.read(CASES/"latch.cdl", "zi_latch")

    assert cell.ports == ("W", "EN", "VDD", "VSS")
    assert [device.name for device in cell.devices] == ["XN1", "XP1", "XN2", "XP2", "XN3"]
    assert cell.devices[4].line() == "XN3 p EN W VSS sg13_hv_nmos m=1 w=1.32u l=0.45u ng=1"


def test_extracted_netlist_keeps_continuations_and_capacitors():
    cell = netlist.read(CASES/"extracted.spice", "zi_probe")

    assert cell.devices[0].rest == "sg13_hv_nmos w=1.32u l=0.45u ng=1"
    assert cell.others == ("C0 Y VSS 1.2f",)
    assert "C0 Y VSS 1.2f" in cell.text()


def test_the_key_cell_schematic_reads_with_its_inner_nets():
    cell = netlist.read(ROOT/"cells"/"zi_dicetspc_1.cdl", "zi_dicetspc_1")

    assert len(cell.devices) == 27
    assert {"na", "nb", "nc", "nd", "ne", "x", "y", "clkb", "clki"} <= cell.nets()


@pytest.mark.parametrize("case, name, message", [
    ("latch.cdl", "zi_other", "no subcircuit zi_other"),
    ("no_ends.cdl", "zi_probe", "has no .ends"),
    ("no_device.cdl", "zi_probe", "has no MOS device"),
    ("source_inside.cdl", "zi_probe", "'V1 A 0 1', which is not read"),
    ("include_inside.cdl", "zi_probe", "'.include', which is not read"),
    ("other_model.cdl", "zi_probe", "nokit_nmos"),
    ("missing.cdl", "zi_probe", "cannot read"),
])
def test_read_refuses(case, name, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(CASES/case, name)


# probing

def test_expose_adds_inner_nets_once_as_ports():
    cell = netlist.read(CASES/"latch.cdl", "zi_latch")
    probe = netlist.expose(cell, ["p", "q", "EN"])

    assert probe.name == "zi_latch_probe"
    assert probe.ports == ("W", "EN", "VDD", "VSS", "p", "q")
    assert probe.devices == cell.devices


def test_expose_finds_inner_nets_in_any_case():
    cell = netlist.read(CASES/"latch.cdl", "zi_latch")
    probe = netlist.expose(cell, ["P", "Q"])

    assert probe.ports == ("W", "EN", "VDD", "VSS", "p", "q")


def test_expose_refuses_a_net_the_cell_lacks():
    cell = netlist.read(CASES/"latch.cdl", "zi_latch")
    with pytest.raises(netlist.NetlistError, match="has no net r"):
        netlist.expose(cell, ["p", "r"])


def test_hold_gates_moves_only_the_gates_on_the_named_nodes():
    cell = netlist.read(CASES/"latch.cdl", "zi_latch")
    held = netlist.hold_gates(cell, ["q"], ["p"])

    gates = {device.name: device.gate for device in held.devices}
    assert gates == {"XN1": "q_held", "XP1": "q_held", "XN2": "p", "XP2": "p", "XN3": "EN"}
    assert held.ports == ("W", "EN", "VDD", "VSS", "q_held")


def test_hold_gates_refuses_when_no_device_matches():
    cell = netlist.read(CASES/"latch.cdl", "zi_latch")
    with pytest.raises(netlist.NetlistError, match="no device on W"):
        netlist.hold_gates(cell, ["q"], ["W"])
