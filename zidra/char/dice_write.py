import argparse
import sys
from pathlib import Path

from zidra.char import netlist, signoff_bench, spice

CELL = "zi_dicetspc_1"
EDGE = 2e-9
RAMP = 100e-12
SETTLE = 20e-9
SWEEP_STEP = 1e-3

# each write starts from the other stored value, whose na and nc stay on the gates that oppose it
WRITES = ("w0", "w1")


PORTS = ("D", "CLK", "Q", "VDD", "VSS")


def cells(cell: netlist.Subckt) -> tuple[netlist.Subckt, netlist.Subckt]:
    """Open-loop copy for the writes, and a copy with the latch nodes as ports for the readers."""
    if cell.ports != PORTS:
        raise netlist.NetlistError(f"{cell.name} has ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    opened = netlist.expose(cell, ["nb", "nd"], f"{cell.name}_open")
    opened = netlist.hold_gates(opened, ["na", "nc"], ["nb", "nd"])
    probe = netlist.expose(cell, ["na", "nb", "nc", "nd"], f"{cell.name}_probe")
    return opened, probe


def write_deck(header: str, opened: netlist.Subckt, vdd: float, write: str) -> str:
    data = 1 if write == "w1" else 0
    held = 0.0 if data else vdd
    start = vdd if data else 0.0
    return f"""* {opened.name}: static write of {data} with the latch loop opened
{header}
{opened.text()}
vvdd vdd 0 {vdd}
vd d 0 {vdd*data}
vclk clk 0 pulse(0 {vdd} {EDGE} {RAMP} {RAMP} 1 2)
vna na_held 0 {held}
vnc nc_held 0 {held}
xdut d clk q vdd 0 nb nd na_held nc_held {opened.name}
.ic v(nb)={start} v(nd)={start}
.tran 10p {SETTLE}
.control
run
meas tran nb_{write} find v(nb) at={SETTLE*0.99}
meas tran nd_{write} find v(nd) at={SETTLE*0.99}
echo "zidra: nb_{write} = $&nb_{write}"
echo "zidra: nd_{write} = $&nd_{write}"
.endc
.end
"""


def reader_deck(header: str, probe: netlist.Subckt, vdd: float) -> str:
    return f"""* {probe.name}: switching point of the readers of nb and nd, both driven together
{header}
{probe.text()}
vvdd vdd 0 {vdd}
vd d 0 0
vclk clk 0 0
vlatch latch 0 0
enb nb 0 latch 0 1
end nd 0 latch 0 1
xdut d clk q vdd 0 na nb nc nd {probe.name}
.control
dc vlatch 0 {vdd} {SWEEP_STEP}
meas dc vm_na when v(na)={vdd/2} fall=1
meas dc vm_nc when v(nc)={vdd/2} fall=1
echo "zidra: vm_na = $&vm_na"
echo "zidra: vm_nc = $&vm_nc"
.endc
.end
"""


def measure(header: str, cell: netlist.Subckt, vdd: float, folder: Path) -> dict[str, float]:
    """Static levels of both writes, the readers' switching points and the least margin."""
    opened, probe = cells(cell)
    values = {}
    for write in WRITES:
        deck = write_deck(header, opened, vdd, write)
        values |= spice.run(spice.Job(write, deck, [f"nb_{write}", f"nd_{write}"]), folder)
    values |= spice.run(spice.Job("readers", reader_deck(header, probe, vdd), ["vm_na", "vm_nc"]), folder)
    return values | margins(values)


def margins(values: dict[str, float]) -> dict[str, float]:
    # a write of 0 must lift both nodes above the higher switching point, a write of 1 pull both below the lower
    high = max(values["vm_na"], values["vm_nc"])
    low = min(values["vm_na"], values["vm_nc"])
    margin_w0 = min(values["nb_w0"], values["nd_w0"]) - high
    margin_w1 = low - max(values["nb_w1"], values["nd_w1"])
    return {"margin_w0": margin_w0, "margin_w1": margin_w1, "margin_v": min(margin_w0, margin_w1)}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"static write margin of {CELL}, as a signoff bench")
    parser.parse_args(argv)
    try:
        header, cell, vdd, folder, _ = signoff_bench.inputs(CELL)
    except signoff_bench.BenchError as error:
        print(f"dice_write: {error}", file=sys.stderr)
        return 1
    try:
        values = measure(header, cell, vdd, folder)
    except (spice.SpiceError, netlist.NetlistError) as error:
        print(f"dice_write: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
