import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from zidra.char import bench, liberty, spice
from zidra.char.spice import Corner, Job, SpiceError

EDGES = ("rise", "fall")

# capture criterion: Q crosses 50% for the last time no later than 10% past the table's own
# clock-to-Q delay at that clock slew and 2 fF, and Q and the latch end within 10% of VDD of their levels
PUSHOUT = 0.10
CAPTURED_SHARE = 0.1
# and with CLK high after a 1, x no higher than this share of VDD
FLOATING_SHARE = 0.05
# watch past the limit, in clock-to-Q delays
WATCH = 1.0

# searches
STEPS = 8
RESOLUTION_SHARE = 0.01
WINDOW_STEPS = 4
WINDOW_RAMP_SHARE = 0.5
LONGEST_TRANSIENT = 40e-9
EDGE_LEAD = 0.2e-9

# a run whose measured clock edge rises starts with CLK high and a fast fall, so that the floating
# equaliser node ne holds what a high phase leaves on it; from set node levels ne sits at its DC
# level, and at tt Q then rises 20 ps late against signoff's runs
PRECEDING_SLEW = 0.02e-9
PRECHARGE = 1.5e-9
DATA_GAP = 0.1e-9
SAMPLE_LEAD = 0.1e-9

# points of the delay grid
CONSTRAINT_SLEWS = [0.02e-9, 0.3e-9, 3.5e-9]

# latch nodes with 1 stored
LATCH = {"na": 1, "nb": 0, "nc": 1, "nd": 0}
STAGES = ("x", "y")

# data, clock and output pins
FLOPS = {"zi_dicetspc_1": ("D", "CLK", "Q")}


@dataclass(frozen=True)
class Flop:
    name: str
    data: str
    clock: str
    output: str
    ports: tuple[str, ...]
    netlist: Path
    supplies: tuple[str, str] = ("VDD", "VSS")


@dataclass(frozen=True)
class State:
    clock: int
    data: int
    stored: int


def describe(name: str, extracted: Path) -> Flop:
    if name not in FLOPS:
        raise SpiceError(f"{name} is not a flip-flop that zidra.char.sequential knows")
    netlist = Path(extracted)/f"{name}.spice"
    ports = tuple(bench.subckt_ports(netlist, name))
    flop = Flop(name, *FLOPS[name], ports, netlist)
    missing = [pin for pin in (flop.data, flop.clock, flop.output, *flop.supplies) if pin not in ports]
    if missing:
        raise SpiceError(f"{name}: the netlist has no port {', '.join(missing)}")
    nets = set(re.findall(r"[a-z_][a-z0-9_]*", netlist.read_text().lower()))
    absent = [node for node in (*LATCH, *STAGES) if node not in nets]
    if absent:
        raise SpiceError(f"{netlist} has no node {', '.join(absent)}, which the start states set")
    return flop


def nodes(state: State) -> dict[str, int]:
    levels = {node: level if state.stored else 1 - level for node, level in LATCH.items()}
    if state.clock:
        # x and y float, except that D high discharges x through M3
        levels["x"] = 0 if state.data else 1 - state.stored
        levels["y"] = state.stored
    else:
        levels["x"] = 1 - state.data
        levels["y"] = 1
    return levels


def settled_levels(captured: int, clock: int) -> dict[str, int]:
    """Inner nodes that a good capture leaves at these levels (see unsettled)."""
    levels = {node: level if captured else 1 - level for node, level in LATCH.items()}
    if clock and captured:
        levels["x"] = 0
    return levels


def unsettled(volts: dict[str, float], captured: int, clock: int, vdd: float) -> list[str]:
    """Nodes of settled_levels that a capture left too far from their levels."""
    found = []
    for node, level in settled_levels(captured, clock).items():
        if node == "x":
            # y floats high while CLK is high, and x left a few tenths of a volt up lets M5 drain it
            # until the latch turns over: at ss with x at 0.29 V, y falls 55 mV/us, against 5 mV/us
            # with x at 0.13 V, and CLK-high retention asks for 40 us. The data edge pulls a floating
            # x below ground, which does no harm. A low y after a 0 has nothing to drive it up
            wrong = volts[node] > FLOATING_SHARE*vdd
        else:
            wrong = abs(volts[node] - level*vdd) > CAPTURED_SHARE*vdd
        if wrong:
            found.append(node)
    return found


def ramp(slew: float) -> float:
    return slew*bench.RAMP_PER_SLEW


def waveform(level: int, edges: list[tuple[float, float]], vdd: float) -> str:
    """PWL of a pin that turns over at each (50% time, slew)."""
    points = [(0.0, level)]
    for middle, slew in sorted(edges):
        start, end = middle - ramp(slew)/2, middle + ramp(slew)/2
        if start < points[-1][0] - 1e-15:
            raise SpiceError(f"an edge at {middle:.4e} s starts before the one before it ends")
        if start > points[-1][0] + 1e-15:
            points.append((start, level))
        level = 1 - level
        points.append((end, level))
    points.append((max(points[-1][0], LONGEST_TRANSIENT) + 1e-9, level))
    return " ".join(f"{time:.9e} {share*vdd:g}" for time, share in points)


@dataclass
class Run:
    data: list[tuple[float, float]]
    clock: list[tuple[float, float]]
    load: float
    final: float
    measures: dict[str, str]
    start: float = 0.0
    preceding: list[tuple[float, float]] = field(default_factory=list)

    def step(self) -> float:
        shortest = min(ramp(slew) for _, slew in self.data + self.clock)
        return min(shortest/4, self.final/200)

    def stop(self) -> float:
        # ngspice's last point can fall short of the stop time, so final values are read one step early
        return self.final + self.step()


def preceding() -> tuple[list[tuple[float, float]], float]:
    """The clock fall before a measured rise, and the earliest start of that rise."""
    return [(EDGE_LEAD + ramp(PRECEDING_SLEW)/2, PRECEDING_SLEW)], EDGE_LEAD + ramp(PRECEDING_SLEW) + PRECHARGE


def port_nodes(flop: Flop, suffix: str = "") -> dict[str, str]:
    ground = flop.supplies[1]
    return {port: "vss" if port == ground else f"{port.lower()}{suffix}" for port in flop.ports}


def instance(flop: Flop, suffix: str = "") -> str:
    nets = port_nodes(flop, suffix)
    return f"xdut{suffix} {' '.join(nets[port] for port in flop.ports)} {flop.name}"


def circuit(flop: Flop, corner: Corner, name: str, state: State) -> list[str]:
    vdd = corner.vdd
    data, clock, output, power = (pin.lower() for pin in (flop.data, flop.clock, flop.output, flop.supplies[0]))
    return [f"* {name}: {flop.name} from CLK={state.clock} D={state.data}, {state.stored} stored, at {corner.name}",
            spice.header(corner, [flop.netlist]), instance(flop),
            f"vvdd {power} 0 {vdd:g}", "vvss vss 0 0",
            f"vin_{data} {data} 0 pwl({waveform(state.data, [], vdd)})",
            f"vin_{clock} {clock} 0 pwl({waveform(state.clock, [], vdd)})",
            f"cload {output} 0 1e-15",
            ".ic " + " ".join(f"v(xdut.{node})={level*vdd:g}" for node, level in nodes(state).items()),
            bench.OPTIONS]


def commands(flop: Flop, corner: Corner, name: str, state: State, runs: list[Run]) -> tuple[list[str], list[str]]:
    if not runs:
        raise SpiceError(f"{name}: a job needs at least one run")
    vdd = corner.vdd
    data, clock = flop.data.lower(), flop.clock.lower()
    lines, expected = [], []
    for index, run in enumerate(runs):
        if run.stop() > LONGEST_TRANSIENT:
            raise SpiceError(f"{name}: run {index} would last {run.stop()*1e9:.1f} ns, "
                             f"more than the {LONGEST_TRANSIENT*1e9:g} ns allowed")
        step = run.step()
        lines += [f"alter @vin_{data}[pwl] = [ {waveform(state.data, run.data, vdd)} ]",
                  f"alter @vin_{clock}[pwl] = [ {waveform(state.clock, run.preceding + run.clock, vdd)} ]",
                  f"alter cload = {run.load:.6e}",
                  f"tran {step/4:.4e} {run.stop():.6e} 0 {step:.4e}"]
        for measure, text in run.measures.items():
            lines += [f"meas tran {measure}{index} {text}", f'echo "zidra: {measure}{index} = $&{measure}{index}"']
            expected.append(f"{measure}{index}")
        lines.append("destroy all")
    return lines, expected


def transient_job(flop: Flop, corner: Corner, name: str, state: State, runs: list[Run]) -> Job:
    lines, expected = commands(flop, corner, name, state, runs)
    deck = [*circuit(flop, corner, name, state), ".control", *lines, "quit", ".endc", ".end", ""]
    return Job(name, "\n".join(deck), expected)


class Session:
    """One ngspice in pipe mode, which runs each batch of transients as it is sent."""

    def __init__(self, deck: list[str], folder: Path, name: str):
        folder.mkdir(parents=True, exist_ok=True)
        (folder/".spiceinit").write_text(spice.spiceinit())
        (folder/f"{name}.sp").write_text("\n".join([*deck, ".end", ""]))
        self.name, self.log, self.count = name, folder/f"{name}.out", 0
        self.log.write_text("")
        env = dict(os.environ, PDK=spice.KIT, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=folder, env=env, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None

    def send(self, lines: list[str], expected: list[str]) -> dict[str, float]:
        self.count += 1
        marker = f"zidra: done {self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f'echo "{marker}"', ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.name}: ngspice has ended; see {self.log}") from None
        output = []
        for line in iter(self.process.stdout.readline, ""):
            if line.strip() == marker:
                break
            output.append(line)
        else:
            self.record(output)
            raise SpiceError(f"{self.name}: ngspice ended before it finished step {self.count}; see {self.log}")
        self.record(output)
        text = "".join(output)
        found = spice.errors(text)
        if found:
            raise SpiceError(f"{self.name}: ngspice reported '{found[0]}' in step {self.count}; see {self.log}")
        try:
            return spice.parse(text, expected)
        except SpiceError as error:
            raise SpiceError(f"{self.name} step {self.count}: {error}; see {self.log}") from None

    def record(self, output: list[str]) -> None:
        with self.log.open("a") as log:
            log.write(f"* step {self.count}\n" + "".join(output))

    def close(self) -> None:
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.record([rest])
        if self.process.wait() != 0:
            raise SpiceError(f"{self.name}: ngspice exited with {self.process.returncode}; see {self.log}")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.wait()


def settled(volts: float, level: int, vdd: float, label: str) -> None:
    if abs(volts - level*vdd) > bench.SETTLED_SHARE*vdd:
        raise SpiceError(f"{label}: Q at {volts:.3f} V, not settled to {level*vdd:g} V; lengthen the settling time")


# clock to output

def clock_runs(flop: Flop, corner: Corner, edge: str, slew: float, loads: list[float]) -> list[Run]:
    vdd, half = corner.vdd, bench.DELAY_THRESHOLD*corner.vdd
    clock, output = flop.clock.lower(), flop.output.lower()
    low, high = bench.SLEW_LOW*vdd, bench.SLEW_HIGH*vdd
    slew_from, slew_to = (low, high) if edge == "rise" else (high, low)
    fall, t0 = preceding()
    runs = []
    for load in loads:
        final = t0 + ramp(slew) + bench.settle_time(load)
        runs.append(Run([], [(t0 + ramp(slew)/2, slew)], load, final, {
            "d": f"trig v({clock}) val={half:g} rise=1 targ v({output}) val={half:g} {edge}=1",
            "s": f"trig v({output}) val={slew_from:g} {edge}=1 targ v({output}) val={slew_to:g} {edge}=1",
            "q": f"integ i(vvdd) from={t0:.6e} to={final:.6e}",
            "c": f"integ i(vin_{clock}) from={t0:.6e} to={final:.6e}",
            "b": f"find i(vvdd) at={t0 - SAMPLE_LEAD:.6e}",
            "e": f"find i(vvdd) at={final:.6e}",
            "y": f"find v({output}) at={final:.6e}",
        }, t0, fall))
    return runs


def clock_job(flop: Flop, corner: Corner, edge: str, slew: float, loads: list[float], name: str) -> Job:
    captured = 1 if edge == "rise" else 0
    return transient_job(flop, corner, name, State(1, captured, 1 - captured),
                         clock_runs(flop, corner, edge, slew, loads))


def clock_points(values: dict[str, float], flop: Flop, corner: Corner, edge: str, slew: float,
                 loads: list[float], name: str) -> list[bench.Point]:
    vdd = corner.vdd
    points = []
    for index, run in enumerate(clock_runs(flop, corner, edge, slew, loads)):
        label = f"{name} at {run.load*1e15:g} fF"
        settled(values[f"y{index}"], 1 if edge == "rise" else 0, vdd, label)
        delay, transition = values[f"d{index}"], values[f"s{index}"]
        if delay <= 0 or transition <= 0:
            raise SpiceError(f"{label}: delay {delay:.3e} s and slew {transition:.3e} s must be positive")
        window = run.final - run.start
        supplied = -vdd*values[f"q{index}"]
        leakage = -vdd*0.5*(values[f"b{index}"] + values[f"e{index}"])*window
        charged = run.load*vdd*vdd if edge == "rise" else 0.0
        points.append(bench.Point(delay, transition, supplied - leakage - charged, abs(values[f"c{index}"])))
    return points


# edges that leave Q alone

def quiet_runs(flop: Flop, corner: Corner, pin: str, slews: list[float], load: float) -> list[Run]:
    """The pin turns over and back; CLK first falls from high."""
    settle = bench.settle_time(load)
    source, output = f"vin_{pin.lower()}", flop.output.lower()
    fall, t0 = preceding() if pin == flop.clock else ([], bench.EDGE_START)
    runs = []
    for slew in slews:
        middle = t0 + ramp(slew) + settle
        final = middle + ramp(slew) + settle
        edges = [(t0 + ramp(slew)/2, slew), (middle + ramp(slew)/2, slew)]
        runs.append(Run(edges if pin == flop.data else [], edges if pin == flop.clock else [], load, final, {
            "p": f"integ i(vvdd) from={t0:.6e} to={middle:.6e}",
            "r": f"integ i(vvdd) from={middle:.6e} to={final:.6e}",
            "c": f"integ i({source}) from={t0:.6e} to={middle:.6e}",
            "k": f"integ i({source}) from={middle:.6e} to={final:.6e}",
            "b": f"find i(vvdd) at={t0 - SAMPLE_LEAD:.6e}",
            "m": f"find i(vvdd) at={middle - SAMPLE_LEAD:.6e}",
            "e": f"find i(vvdd) at={final:.6e}",
            "x": f"find v({output}) at={middle:.6e}",
            "y": f"find v({output}) at={final:.6e}",
        }, t0, fall))
    return runs


def quiet_job(flop: Flop, corner: Corner, pin: str, state: State, slews: list[float], load: float, name: str) -> Job:
    return transient_job(flop, corner, name, state, quiet_runs(flop, corner, pin, slews, load))


@dataclass
class Quiet:
    """Supply energy and pin charge by edge, at each slew."""
    energy: dict[str, list[float]]
    charge: dict[str, list[float]]


def quiet_points(values: dict[str, float], flop: Flop, corner: Corner, pin: str, state: State,
                 slews: list[float], load: float, name: str) -> Quiet:
    vdd = corner.vdd
    level = 0 if pin == flop.clock else state.data
    first, second = ("rise", "fall") if level == 0 else ("fall", "rise")
    found = Quiet({edge: [] for edge in EDGES}, {edge: [] for edge in EDGES})
    for index, run in enumerate(quiet_runs(flop, corner, pin, slews, load)):
        label = f"{name} at slew {slews[index]*1e12:g} ps"
        for measure in "xy":
            settled(values[f"{measure}{index}"], state.stored, vdd, label)
        middle = run.start + ramp(slews[index]) + bench.settle_time(load)
        windows = (middle - run.start, run.final - middle)
        currents = ((values[f"b{index}"] + values[f"m{index}"])/2, (values[f"m{index}"] + values[f"e{index}"])/2)
        for edge, supply, source, window, current in zip((first, second), "pr", "ck", windows, currents):
            found.energy[edge].append(-vdd*(values[f"{supply}{index}"] - current*window))
            found.charge[edge].append(abs(values[f"{source}{index}"]))
    return found


# leakage

def leakage_states(flop: Flop) -> list[State]:
    # CLK high leaves x or y floating; in an operating point two of those four states lose Q, and
    # with D and Q high y settles mid-rail, where M7 fights M8 and M9 (0.24 mW at tt, 1.7 mW at ff)
    return [State(0, data, stored) for data in (0, 1) for stored in (0, 1)]


def when(flop: Flop, state: State) -> str:
    levels = ((flop.data, state.data), (flop.clock, state.clock), (flop.output, state.stored))
    return "*".join(pin if level else f"!{pin}" for pin, level in levels)


def leakage_job(flop: Flop, corner: Corner, states: list[State], name: str) -> Job:
    """A copy of the cell for each state, all in one operating point."""
    vdd = corner.vdd
    lines = [f"* {name}: {flop.name} leakage at {corner.name}", spice.header(corner, [flop.netlist]), "vvss vss 0 0"]
    for index, state in enumerate(states):
        suffix = str(index)
        nets = port_nodes(flop, suffix)
        levels = {f"xdut{suffix}.{node}": level for node, level in nodes(state).items()}
        levels[nets[flop.output]] = state.stored
        lines += [instance(flop, suffix), f"vvdd{suffix} {nets[flop.supplies[0]]} 0 {vdd:g}",
                  f"vin_d{suffix} {nets[flop.data]} 0 {state.data*vdd:g}",
                  f"vin_c{suffix} {nets[flop.clock]} 0 {state.clock*vdd:g}",
                  ".nodeset " + " ".join(f"v({node})={level*vdd:g}" for node, level in levels.items())]
    lines += [bench.OPTIONS, ".control", "op"]
    expected = []
    for index in range(len(states)):
        output = port_nodes(flop, str(index))[flop.output]
        lines += [f"let p{index} = -i(vvdd{index})*{vdd:g}", f'echo "zidra: p{index} = $&p{index}"',
                  f"let y{index} = v({output})", f'echo "zidra: y{index} = $&y{index}"']
        expected += [f"p{index}", f"y{index}"]
    lines += ["quit", ".endc", ".end", ""]
    return Job(name, "\n".join(lines), expected)


# setup, hold and pulse width

class SearchError(SpiceError):
    pass


def steps_for(low: float, high: float, resolution: float, steps: int = STEPS) -> int:
    if not high > low or not resolution > 0:
        raise SearchError(f"bracket {low*1e12:.4g} to {high*1e12:.4g} ps at resolution {resolution*1e12:.4g} ps is empty")
    needed = max(0, math.ceil(math.log2((high - low)/resolution) - 1e-9))
    if needed > steps:
        raise SearchError(f"a bracket of {(high - low)*1e12:.4g} ps needs {needed} steps to reach "
                          f"{resolution*1e12:.4g} ps, more than the {steps} allowed")
    return needed


def bisect(passes, low: float, high: float, resolution: float, steps: int = STEPS,
           middle: bool | None = None) -> tuple[float, int]:
    """The least passing value between a failing low and a passing high end, and the steps taken."""
    needed = steps_for(low, high, resolution, steps)
    for step in range(needed):
        centre = (low + high)/2
        passed = middle if step == 0 and middle is not None else passes([centre])[0]
        if passed:
            high = centre
        else:
            low = centre
    return high, needed


def bracket(passes, low: float, high: float, resolution: float, floor: float | None) -> tuple[float, int] | None:
    """Value and steps, or None where the ends do not hold."""
    needed = steps_for(low, high, resolution)
    trials = [low, high, (low + high)/2] if needed else [low, high]
    low_passes, high_passes, *middle = passes(trials)
    if not high_passes:
        return None
    if low_passes:
        return (low, 0) if floor is not None and low <= floor else None
    return bisect(passes, low, high, resolution, middle=middle[0] if middle else None)


def locate(passes, full: tuple[float, float], resolution: float, floor: float | None = None,
           window: tuple[float, float] | None = None) -> tuple[float, int, str]:
    """Value, steps and start: the window where its ends hold, else the full bracket."""
    if window is not None:
        low, high = window
        if floor is not None:
            low = max(low, floor)
        if low < high <= low + 2**STEPS*resolution:
            found = bracket(passes, low, high, resolution, floor)
            if found:
                return *found, "floor" if found[1] == 0 and found[0] == floor else "neighbour"
    low, high = full
    found = bracket(passes, low, high, resolution, floor)
    if found is None:
        raise SearchError(f"the cell does not pass at {high*1e12:.4g} ps and fail at {low*1e12:.4g} ps, "
                          f"the ends of the full bracket")
    return *found, "floor" if found[1] == 0 and found[0] == floor else "full"


@dataclass(frozen=True)
class Check:
    kind: str
    # the data edge of a setup or hold, the first clock edge of a pulse
    edge: str
    captured: int

    @property
    def name(self) -> str:
        return f"{self.kind}_{self.edge}_{self.captured}"

    def state(self) -> State:
        if self.kind == "pulse":
            return State(1, self.captured, 1 - self.captured)
        moved = 1 if self.edge == "rise" else 0
        if self.kind == "setup":
            return State(1, 1 - moved, 1 - moved)
        return State(1, 1 - moved, moved)

    @property
    def preceded(self) -> bool:
        return not (self.kind == "pulse" and self.edge == "fall")

    @property
    def clock_after(self) -> int:
        return 0 if self.kind == "pulse" and self.edge == "rise" else 1

    def edges(self, value: float, data_slew: float, clock_slew: float):
        """Data and clock edges, the capturing clock edge at 0."""
        if self.kind == "setup":
            return [(-value, data_slew)], [(0.0, clock_slew)]
        if self.kind == "hold":
            return [(value, data_slew)], [(0.0, clock_slew)]
        if self.edge == "rise":
            return [], [(0.0, clock_slew), (value, clock_slew)]
        return [], [(-value, clock_slew), (0.0, clock_slew)]


CHECKS = [Check("setup", "rise", 1), Check("setup", "fall", 0), Check("hold", "rise", 0), Check("hold", "fall", 1),
          Check("pulse", "rise", 1), Check("pulse", "rise", 0), Check("pulse", "fall", 1), Check("pulse", "fall", 0)]


def trial_run(flop: Flop, corner: Corner, check: Check, value: float, data_slew: float, clock_slew: float,
              reference: float, load: float) -> Run:
    data, clock = check.edges(value, data_slew, clock_slew)
    starts = lambda edges: min((middle - ramp(slew)/2 for middle, slew in edges), default=math.inf)
    if check.preceded:
        fall, ready = preceding()
        shift = max(ready - starts(clock), ready - PRECHARGE + DATA_GAP - starts(data))
    else:
        fall, shift = [], EDGE_LEAD - starts(data + clock)
    data = [(middle + shift, slew) for middle, slew in data]
    clock = [(middle + shift, slew) for middle, slew in clock]
    limit = shift + (1 + PUSHOUT)*reference
    last = max(middle + ramp(slew)/2 for middle, slew in data + clock)
    final = max(limit, last) + WATCH*reference
    output = flop.output.lower()
    measures = {"w": f"{'min' if check.captured else 'max'} v({output}) from={limit:.6e} to={final:.6e}",
                "e": f"find v({output}) at={final:.6e}"}
    measures |= {f"n{node}": f"find v(xdut.{node}) at={final:.6e}"
                 for node in settled_levels(check.captured, check.clock_after)}
    return Run(data, clock, load, final, measures, shift, fall)


def captures(values: dict[str, float], check: Check, index: int, vdd: float) -> bool:
    window, end = values[f"w{index}"], values[f"e{index}"]
    half = bench.DELAY_THRESHOLD*vdd
    held = window >= half if check.captured else window <= half
    nodes = {node: values[f"n{node}{index}"] for node in settled_levels(check.captured, check.clock_after)}
    return (held and abs(end - check.captured*vdd) <= CAPTURED_SHARE*vdd
            and not unsettled(nodes, check.captured, check.clock_after, vdd))


@dataclass
class Found:
    value: float
    steps: int
    start: str


class Search:

    def __init__(self, flop: Flop, corner: Corner, check: Check, references: dict[float, float],
                 load: float, folder: Path, slews: list[float] = CONSTRAINT_SLEWS):
        self.flop, self.corner, self.check = flop, corner, check
        self.references, self.load, self.folder, self.slews = references, load, folder, slews
        self.name = f"{flop.name}_{check.name}"
        self.session: Session | None = None

    def passes(self, values: list[float], data_slew: float, clock_slew: float) -> list[bool]:
        if self.session is None:
            raise SearchError(f"{self.name}: no ngspice session is open")
        reference = self.references[clock_slew]
        runs = [trial_run(self.flop, self.corner, self.check, value, data_slew, clock_slew, reference, self.load)
                for value in values]
        lines, expected = commands(self.flop, self.corner, self.name, self.check.state(), runs)
        results = self.session.send(lines, expected)
        return [captures(results, self.check, index, self.corner.vdd) for index in range(len(values))]

    def resolution(self, data_slew: float, clock_slew: float) -> float:
        ramps = ramp(clock_slew) if self.check.kind == "pulse" else (ramp(data_slew) + ramp(clock_slew))/2
        return RESOLUTION_SHARE*(self.references[clock_slew] + ramps)

    def point(self, data_slew: float, clock_slew: float, guess: tuple[float, float] | None) -> Found:
        resolution = self.resolution(data_slew, clock_slew)
        half = 2**(STEPS - 1)*resolution
        if self.check.kind == "pulse":
            floor = ramp(clock_slew)
            full = (floor, floor + 2*half)
        else:
            floor, full = None, (-half, half)
        window = (guess[0] - guess[1], guess[0] + guess[1]) if guess else None
        found = locate(lambda values: self.passes(values, data_slew, clock_slew), full, resolution, floor, window)
        return Found(*found)

    def table(self) -> list[list[Found]]:
        """Rows by data slew, columns by clock slew."""
        rows = 1 if self.check.kind == "pulse" else len(self.slews)
        solved: dict[tuple[int, int], Found] = {}
        deck = circuit(self.flop, self.corner, self.name, self.check.state())
        with Session(deck, self.folder, self.name) as self.session:
            for row, column in sorted(np.ndindex(rows, len(self.slews)), key=lambda at: (sum(at), at)):
                solved[row, column] = self.point(self.slews[row], self.slews[column], self.guess(solved, row, column))
        self.session = None
        return [[solved[row, column] for column in range(len(self.slews))] for row in range(rows)]

    def guess(self, solved: dict, row: int, column: int) -> tuple[float, float] | None:
        """Estimate and window half-width: the two sides less the diagonal, else one neighbour
        widened by a share of the change in ramps."""
        resolution = self.resolution(self.slews[row], self.slews[column])
        around = [(row - 1, column), (row, column - 1), (row - 1, column - 1)]
        if all(at in solved for at in around):
            side, other, diagonal = (solved[at].value for at in around)
            return side + other - diagonal, WINDOW_STEPS*resolution
        for other_row, other_column in around[:2]:
            if (other_row, other_column) in solved:
                moved = (abs(ramp(self.slews[row]) - ramp(self.slews[other_row]))
                         + abs(ramp(self.slews[column]) - ramp(self.slews[other_column])))
                return solved[other_row, other_column].value, WINDOW_STEPS*resolution + WINDOW_RAMP_SHARE*moved
        return None


# assembly

def job_names(flop: Flop, grid: liberty.Grid) -> dict:
    names = {"clock": {(edge, index): f"{flop.name}_clock_{edge}_{index}"
                       for edge in EDGES for index in range(len(grid.slews))}}
    names["quiet_clock"] = {stored: f"{flop.name}_quiet_clock_{stored}" for stored in (0, 1)}
    names["quiet_data"] = {(clock, stored): f"{flop.name}_quiet_data_{clock}{stored}"
                           for clock in (0, 1) for stored in (0, 1)}
    names["leakage"] = f"{flop.name}_leakage"
    return names


def jobs_for(flop: Flop, corner: Corner, grid: liberty.Grid) -> list[Job]:
    names = job_names(flop, grid)
    light = grid.loads[0]
    jobs = [clock_job(flop, corner, edge, grid.slews[index], grid.loads, name)
            for (edge, index), name in names["clock"].items()]
    jobs += [quiet_job(flop, corner, flop.clock, State(1, stored, stored), grid.slews, light, name)
             for stored, name in names["quiet_clock"].items()]
    jobs += [quiet_job(flop, corner, flop.data, State(clock, stored, stored), grid.slews, light, name)
             for (clock, stored), name in names["quiet_data"].items()]
    jobs.append(leakage_job(flop, corner, leakage_states(flop), names["leakage"]))
    return jobs


def references(timing: liberty.Timing, grid: liberty.Grid, slews: list[float]) -> dict[str, dict[float, float]]:
    """Clock-to-Q delay at the lightest load, by Q edge and constraint slew."""
    found = {}
    for edge in EDGES:
        delay = getattr(timing, edge).delay
        found[edge] = {}
        for slew in slews:
            rows = np.flatnonzero(np.isclose(grid.slews, slew, rtol=1e-9, atol=0))
            if rows.size != 1:
                raise SearchError(f"constraint slew {slew*1e12:g} ps is not a slew of the delay grid")
            found[edge][slew] = float(delay[rows[0], 0])
    return found


def search_all(flop: Flop, corner: Corner, timing: liberty.Timing, grid: liberty.Grid, folder: Path,
               slews: list[float] = CONSTRAINT_SLEWS) -> dict[str, list[list[Found]]]:
    delays = references(timing, grid, slews)
    searches = [Search(flop, corner, check, delays["rise" if check.captured else "fall"], grid.loads[0],
                       folder/f"{flop.name}_{check.name}", slews) for check in CHECKS]
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {search.check.name: pool.submit(search.table) for search in searches}
        return {name: future.result() for name, future in futures.items()}


def values_of(found: list[list[Found]]) -> np.ndarray:
    return np.array([[point.value for point in row] for row in found])


def clock_timing(values: dict, flop: Flop, corner: Corner, grid: liberty.Grid) -> tuple[liberty.Timing, list[float]]:
    """The CLK to Q arc, and the charge from CLK at the centre point of each Q edge."""
    names = job_names(flop, grid)["clock"]
    centre = (len(grid.slews)//2, len(grid.loads)//2)
    tables, charges = {}, []
    for edge in EDGES:
        rows = [clock_points(values[names[edge, index]], flop, corner, edge, grid.slews[index], grid.loads,
                             names[edge, index]) for index in range(len(grid.slews))]
        tables[edge] = liberty.Table(*(np.array([[getattr(point, key) for point in row] for row in rows])
                                       for key in ("delay", "slew", "energy")))
        charges.append(rows[centre[0]][centre[1]].charge)
    return liberty.Timing(flop.clock, flop.output, "non_unate", tables["rise"], tables["fall"], "rising_edge"), charges


def quiet(values: dict, flop: Flop, corner: Corner, grid: liberty.Grid) -> dict[tuple[str, State], Quiet]:
    """Edges of CLK and of D that leave Q alone, by pin and start state."""
    names = job_names(flop, grid)
    found = {}
    for stored, name in names["quiet_clock"].items():
        state = State(1, stored, stored)
        found[flop.clock, state] = quiet_points(values[name], flop, corner, flop.clock, state, grid.slews,
                                                grid.loads[0], name)
    for (level, stored), name in names["quiet_data"].items():
        state = State(level, stored, stored)
        found[flop.data, state] = quiet_points(values[name], flop, corner, flop.data, state, grid.slews,
                                               grid.loads[0], name)
    return found


def capacitances(values: dict, flop: Flop, corner: Corner, grid: liberty.Grid) -> dict[str, tuple[float, float]]:
    """Rise and fall capacitance: the most charge over swing of any edge at the centre slew."""
    centre = len(grid.slews)//2
    charges = {(pin, edge): [] for pin in (flop.data, flop.clock) for edge in EDGES}
    charges[flop.clock, "rise"] += clock_timing(values, flop, corner, grid)[1]
    for (pin, _), found in quiet(values, flop, corner, grid).items():
        for edge in EDGES:
            charges[pin, edge].append(found.charge[edge][centre])
    return {pin: tuple(max(charges[pin, edge])/corner.vdd for edge in EDGES) for pin in (flop.data, flop.clock)}


def assemble(flop: Flop, corner: Corner, grid: liberty.Grid, values: dict, area: float, folder: Path,
             slews: list[float] = CONSTRAINT_SLEWS) -> tuple[liberty.Result, dict[str, list[list[Found]]]]:
    data, clock, output = flop.data, flop.clock, flop.output
    result = liberty.Result(flop.name, area, [data, clock], [output], {output: "IQ"},
                            storage=liberty.Storage("IQ", "IQN", clock, data), clocks=[clock])
    timing, _ = clock_timing(values, flop, corner, grid)
    result.timings.append(timing)
    result.capacitance = capacitances(values, flop, corner, grid)

    # Q's tables hold the whole energy of a capturing rise, and CLK's rises only those that leave Q
    # alone. A fall restores what the rise before it took, which no pin shows: after a capture of 1,
    # nb's fall pulls y down and the fall costs 23 fJ more at tt, so the falls share one mean figure
    edges = quiet(values, flop, corner, grid)
    falls = []
    for stored in (0, 1):
        found = edges[clock, State(1, stored, stored)]
        condition = f"{data}*{output}" if stored else f"!{data}*!{output}"
        result.powers.append(liberty.Power(clock, condition, grid.slews, np.array(found.energy["rise"]), None))
        falls.append(found.energy["fall"])
    result.powers.append(liberty.Power(clock, "", grid.slews, None, np.mean(falls, axis=0)))
    for level in (0, 1):
        found = [edges[data, State(level, stored, stored)] for stored in (0, 1)]
        result.powers.append(liberty.Power(data, clock if level else f"!{clock}", grid.slews,
                                           *(np.mean([each.energy[edge] for each in found], axis=0) for edge in EDGES)))

    leakage = values[job_names(flop, grid)["leakage"]]
    for index, state in enumerate(leakage_states(flop)):
        label = f"{flop.name} {when(flop, state)}"
        settled(leakage[f"y{index}"], state.stored, corner.vdd, f"{label} operating point")
        result.leakage.append((when(flop, state), leakage_power(leakage[f"p{index}"], label)))

    found = search_all(flop, corner, timing, grid, folder, slews)
    for kind, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
        by_edge = [values_of(found[Check(kind, edge, captured).name])
                   for edge, captured in (("rise", int(kind == "setup")), ("fall", int(kind == "hold")))]
        result.constraints.append(liberty.Constraint(data, clock, timing_type, slews, slews, *by_edge))
    widths = {}
    for edge in EDGES:
        by_level = {level: values_of(found[Check("pulse", edge, level).name])[0] for level in (1, 0)}
        widths[edge] = np.array([liberty.worse({level: row[index] for level, row in by_level.items()})[1]
                                 for index in range(len(slews))])
    result.constraints.append(liberty.Constraint(clock, clock, "min_pulse_width", None, slews,
                                                 widths["rise"], widths["fall"]))
    return result, found


def leakage_power(value: float, label: str) -> float:
    if value < 0:
        raise liberty.LibertyError(f"{label}: leakage of {value*1e12:.4g} pW flows back into the supply")
    return value
