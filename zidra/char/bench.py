import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from zidra.char.logic import Arc
from zidra.char.spice import Corner, Job, SpiceError, header

DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
# straight ramp: the 20-80% slew is 0.6 of the full swing, and slew_derate_from_library is 1
RAMP_PER_SLEW = 1.0/(SLEW_HIGH - SLEW_LOW)

EDGE_START = 0.5e-9
# settling allowance after the input ramp: a fixed part and one sized for the weakest pull-up at ss
SETTLE_FIXED = 3e-9
SETTLE_OHMS = 60e3
SETTLED_SHARE = 0.02

OPTIONS = ".option method=gear reltol=1e-4 trtol=0.15"


@dataclass
class Cell:
    name: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    function: dict[str, str]
    netlist: Path
    supplies: tuple[str, str] = ("VDD", "VSS")
    extra: dict = field(default_factory=dict)


def subckt_ports(netlist: Path, name: str) -> list[str]:
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {netlist}: {error}") from None
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SpiceError(f"{netlist} has no .subckt {name}")
    return match.group(1).split()


def instance(cell: Cell) -> str:
    missing = [pin for pin in (*cell.inputs, *cell.outputs, *cell.supplies) if pin not in cell.ports]
    if missing:
        raise SpiceError(f"{cell.name}: the netlist has no port {', '.join(missing)}")
    nodes = [port.lower() for port in cell.ports]
    return f"xdut {' '.join(nodes)} {cell.name}"


def supplies(cell: Cell, corner: Corner) -> str:
    power, ground = cell.supplies
    return f"vvdd {power.lower()} 0 {corner.vdd:g}\nvvss {ground.lower()} 0 0\n"


def settle_time(load: float) -> float:
    return SETTLE_FIXED + SETTLE_OHMS*(load + 20e-15)


def output_edge(arc: Arc, input_edge: str) -> str:
    if arc.sense == "positive_unate":
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def arc_job(cell: Cell, corner: Corner, arc: Arc, input_edge: str, slew: float,
            loads: list[float], name: str) -> Job:
    if input_edge not in ("rise", "fall"):
        raise SpiceError(f"input edge must be rise or fall, not {input_edge}")
    if not slew > 0 or not loads or min(loads) <= 0:
        raise SpiceError(f"{name}: slew and every load must be positive")
    vdd = corner.vdd
    pin, out = arc.pin.lower(), arc.output.lower()
    edge = output_edge(arc, input_edge)
    start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
    ramp = slew*RAMP_PER_SLEW
    t0, t1 = EDGE_START, EDGE_START + ramp

    lines = [f"* {name}: {cell.name} {arc.pin} {input_edge} to {arc.output} {edge} at {corner.name}",
             header(corner, [cell.netlist]), instance(cell), supplies(cell, corner)]
    lines.append(f"vin_{pin} {pin} 0 pwl(0 {start:g} {t0:.6e} {start:g} {t1:.6e} {end:g})")
    for side, level in arc.side:
        lines.append(f"vin_{side.lower()} {side.lower()} 0 {level*vdd:g}")
    for other in cell.outputs:
        if other != arc.output:
            lines.append(f"cload_{other.lower()} {other.lower()} 0 {min(loads):.6e}")
    lines.append(f"cload {out} 0 {loads[0]:.6e}")
    lines.append(OPTIONS)
    lines.append(".control")

    low, high = SLEW_LOW*vdd, SLEW_HIGH*vdd
    half = DELAY_THRESHOLD*vdd
    expected = []
    for index, load in enumerate(loads):
        stop = t1 + settle_time(load)
        step_max = min(ramp/4, (stop - t0)/200)
        slew_from, slew_to = (low, high) if edge == "rise" else (high, low)
        # ngspice's last point can fall short of the stop time, so the final values are read one step early
        final = stop - step_max
        lines += [
            f"alter cload = {load:.6e}",
            f"tran {step_max/4:.4e} {stop:.6e} 0 {step_max:.4e}",
            f"meas tran d{index} trig v({pin}) val={half:g} {input_edge}=1 targ v({out}) val={half:g} {edge}=1",
            f"meas tran s{index} trig v({out}) val={slew_from:g} {edge}=1 targ v({out}) val={slew_to:g} {edge}=1",
            f"meas tran q{index} integ i(vvdd) from={t0:.6e} to={final:.6e}",
            f"meas tran c{index} integ i(vin_{pin}) from={t0:.6e} to={final:.6e}",
            f"meas tran b{index} find i(vvdd) at={t0/2:.6e}",
            f"meas tran e{index} find i(vvdd) at={final:.6e}",
            f"meas tran y{index} find v({out}) at={final:.6e}",
            f"let w{index} = {final - t0:.6e}",
        ]
        for measure in "dsqcbeyw":
            lines.append(f'echo "zidra: {measure}{index} = $&{measure}{index}"')
            expected.append(f"{measure}{index}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return Job(name, "\n".join(lines), expected)


@dataclass
class Point:
    delay: float
    slew: float
    energy: float
    charge: float


def arc_points(values: dict[str, float], corner: Corner, arc: Arc, input_edge: str,
               loads: list[float], name: str) -> list[Point]:
    vdd = corner.vdd
    edge = output_edge(arc, input_edge)
    points = []
    for index, load in enumerate(loads):
        for measure in "dsqcbeyw":
            if not math.isfinite(values[f"{measure}{index}"]):
                raise SpiceError(f"{name}: measure {measure}{index} is not a finite number")
        final = values[f"y{index}"]
        rail = vdd if edge == "rise" else 0.0
        if abs(final - rail) > SETTLED_SHARE*vdd:
            raise SpiceError(f"{name}: output at {final:.3f} V, not settled to {rail:g} V at load "
                             f"{load*1e15:g} fF; lengthen the settling time")
        delay, slew = values[f"d{index}"], values[f"s{index}"]
        # a slow input ramp can give a negative delay, because the switching point is off mid-rail
        if slew <= 0:
            raise SpiceError(f"{name}: slew {slew:.3e} s is not positive at load {load*1e15:g} fF")
        supplied = -vdd*values[f"q{index}"]
        leakage = -vdd*0.5*(values[f"b{index}"] + values[f"e{index}"])*values[f"w{index}"]
        charged = load*vdd*vdd if edge == "rise" else 0.0
        charge = abs(values[f"c{index}"])
        points.append(Point(delay, slew, supplied - leakage - charged, charge))
    return points


def leakage_job(cell: Cell, corner: Corner, states: list[dict[str, int]], name: str) -> Job:
    vdd = corner.vdd
    lines = [f"* {name}: {cell.name} leakage at {corner.name}",
             header(corner, [cell.netlist]), instance(cell), supplies(cell, corner)]
    for pin in cell.inputs:
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 0")
    lines += [OPTIONS, ".control"]
    expected = []
    for index, state in enumerate(states):
        for pin, level in state.items():
            lines.append(f"alter vin_{pin.lower()} dc {level*vdd:g}")
        lines += ["op", f"let p{index} = -i(vvdd)*{vdd:g}",
                  f'echo "zidra: p{index} = $&p{index}"', "destroy all"]
        expected.append(f"p{index}")
    lines += ["quit", ".endc", ".end", ""]
    return Job(name, "\n".join(lines), expected)
