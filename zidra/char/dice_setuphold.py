import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.types import Group

from zidra.char import bench, liberty, netlist, signoff_bench, spice
from zidra.char.dice_clk_fall import ClkFallError, arcs, array, group, pwl, read_cell
from zidra.char.dice_retention import probe_cell
from zidra.char.sequential import CAPTURED_SHARE, LATCH, PUSHOUT, STAGES, ramp, settled_levels, unsettled

CELL = "zi_dicetspc_1"
LIBRARY = spice.ROOT/"lib"
# the corners of zidra.char.characterise, which imports the layout generators
LIBERTY_CORNERS = ("tt", "ss", "ff")
CONSTRAINT_TABLE = "constraint_3x3"
NS = 1e-9
PS = 1e-12

# timing group, D's edge in its table, value captured
CHECKS = (("setup", "rise", 1), ("setup", "fall", 0), ("hold", "rise", 0), ("hold", "fall", 1))

# the arcs check that the characterisation is held to: a constraint must work at the table value
# plus the larger of 5 % of it, 2 ps and 3 % of the clock-to-Q delay at its clock slew and 2 fF
ALLOWANCE_SHARE = 0.05
ALLOWANCE_FLOOR = 2e-12
ALLOWANCE_DELAY_SHARE = 0.03

# write of the other value, then the measured edge
WRITE_START = 1e-9
WRITE_SLEW = 20e-12
WRITE_WIDTH = 2e-9
CLOCK_LOW = 2e-9
DATA_DELAY = 0.5e-9
WATCH = 8e-9
MAX_STEP = 10e-12
TOLERANCE = 1e-15

Edges = list[tuple[float, float, int]]


class SetupHoldError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    kind: str
    edge: str
    captured: int
    row: int
    column: int
    data_slew: float
    clock_slew: float
    table: float
    delay: float

    @property
    def name(self) -> str:
        return f"{self.kind}_{self.edge}_{self.row}{self.column}"

    @property
    def tested(self) -> float:
        return self.table + allowance(self.table, self.delay)

    @property
    def label(self) -> str:
        return (f"{self.kind} D {'rising' if self.edge == 'rise' else 'falling'}, D {self.data_slew/PS:g} ps, "
                f"CLK {self.clock_slew/PS:g} ps")


def allowance(value: float, delay: float) -> float:
    return max(ALLOWANCE_SHARE*abs(value), ALLOWANCE_FLOOR, ALLOWANCE_DELAY_SHARE*delay)


# liberty

def library_corner(name: str) -> spice.Corner:
    known = spice.corners()
    if name not in LIBERTY_CORNERS or name not in known:
        raise SetupHoldError(f"corner {name} has no Liberty; the library is characterised at "
                             f"{', '.join(LIBERTY_CORNERS)}")
    return known[name]


def library_path(corner: spice.Corner) -> Path:
    return LIBRARY/f"{liberty.library_name(corner)}.lib"


def index(table: Group, name: str, where: str) -> np.ndarray:
    values = array(table, name, where)
    if values.ndim != 2 or values.shape[0] != 1:
        raise SetupHoldError(f"{where}: {name} is not one row")
    return values.ravel()


def grid_table(table: Group, where: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    first, second = index(table, "index_1", where), index(table, "index_2", where)
    values = array(table, "values", where)
    if values.shape != (first.size, second.size):
        raise SetupHoldError(f"{where}: values are {' by '.join(map(str, values.shape))}, "
                             f"not {first.size} by {second.size} as the indexes")
    return first, second, values


def constraints(cell: Group, where: str) -> dict[tuple[str, str], tuple[np.ndarray, np.ndarray, np.ndarray]]:
    pin = group(cell, "pin", "D", where)
    tables = {}
    for kind in ("setup", "hold"):
        found = arcs(pin, f"{kind}_rising")
        if len(found) != 1:
            raise SetupHoldError(f"{where} pin D has {len(found) or 'no'} {kind}_rising timing groups, not one")
        for edge in ("rise", "fall"):
            label = f"{where} pin D {kind}_rising"
            table = group(found[0], f"{edge}_constraint", CONSTRAINT_TABLE, label)
            tables[kind, edge] = grid_table(table, f"{label} {edge}_constraint")

    data, clock, _ = tables["setup", "rise"]
    for (kind, edge), (other_data, other_clock, _) in tables.items():
        if not (np.array_equal(data, other_data) and np.array_equal(clock, other_clock)):
            raise SetupHoldError(f"{where} pin D: the indexes of {kind}_rising {edge}_constraint differ from "
                                 f"those of setup_rising rise_constraint")
    return tables


def clock_to_q(cell: Group, clock_slews: np.ndarray, where: str) -> tuple[dict[int, list[float]], float]:
    """Clock-to-Q delay in s by captured value at each constraint clock slew, and the load in F."""
    found = arcs(group(cell, "pin", "Q", where), "rising_edge")
    if len(found) != 1:
        raise SetupHoldError(f"{where} pin Q has {len(found) or 'no'} rising_edge timing groups, not one")
    delays, loads = {}, {}
    for captured, name in ((1, "cell_rise"), (0, "cell_fall")):
        label = f"{where} pin Q {name}"
        slews, load, values = grid_table(group(found[0], name, liberty.DELAY_TEMPLATE, f"{where} pin Q"), label)
        rows = []
        for slew in clock_slews:
            match = np.flatnonzero(slews == slew)
            if match.size != 1:
                raise SetupHoldError(f"{label}: CLK slew {slew:g} ns of the constraint tables is not a point of "
                                     f"its index_1 ({', '.join(f'{each:g}' for each in slews)})")
            rows.append(int(match[0]))
        delays[captured] = [float(values[row, 0])*liberty.TIME for row in rows]
        if min(delays[captured]) <= 0:
            raise SetupHoldError(f"{label}: a delay at the lightest load is not positive")
        loads[name] = float(load[0])
    if loads["cell_rise"] != loads["cell_fall"]:
        raise SetupHoldError(f"{where} pin Q: cell_rise and cell_fall start from different loads")
    return delays, loads["cell_rise"]*liberty.CAPACITANCE


def read_cases(path: Path) -> tuple[list[Case], float]:
    """Every grid point of the setup and hold tables, and the Q load of their clock-to-Q delays."""
    where = f"{path}: {CELL}"
    try:
        cell = read_cell(path)
        tables = constraints(cell, where)
        data_slews, clock_slews, _ = tables["setup", "rise"]
        delays, load = clock_to_q(cell, clock_slews, where)
    except ClkFallError as error:
        raise SetupHoldError(str(error)) from None
    cases = [Case(kind, edge, captured, row, column, float(data_slews[row])*liberty.TIME,
                  float(clock_slews[column])*liberty.TIME, float(tables[kind, edge][2][row, column])*liberty.TIME,
                  delays[captured][column])
             for kind, edge, captured in CHECKS for row, column in np.ndindex(tables[kind, edge][2].shape)]
    return cases, load


# timeline

def write_end() -> float:
    return WRITE_START + 2*ramp(WRITE_SLEW) + WRITE_WIDTH


def earliest(case: Case) -> float:
    """Least time of the measured clock edge's 50 % point."""
    data, clock = ramp(case.data_slew), ramp(case.clock_slew)
    least = write_end() + CLOCK_LOW + clock/2
    if case.kind == "setup":
        return max(least, write_end() + DATA_DELAY + case.tested + data/2)
    return max(least, write_end() + DATA_DELAY + data + data/2 - case.tested)


def edges(case: Case, at: float) -> tuple[Edges, Edges]:
    """D's and CLK's edges as (start, ramp, level), with the measured clock edge's 50 % point at 'at'."""
    fast, data_ramp, clock_ramp = ramp(WRITE_SLEW), ramp(case.data_slew), ramp(case.clock_slew)
    clear = write_end()
    clock = [(WRITE_START, fast, 1), (WRITE_START + fast + WRITE_WIDTH, fast, 0), (at - clock_ramp/2, clock_ramp, 1)]
    if case.kind == "setup":
        data = [(at - case.tested - data_ramp/2, data_ramp, case.captured)]
    else:
        data = [(clear + DATA_DELAY, data_ramp, case.captured),
                (at + case.tested - data_ramp/2, data_ramp, 1 - case.captured)]

    where = f"{case.name} at {case.tested/PS:.1f} ps"
    if clock[-1][0] < clear + CLOCK_LOW - TOLERANCE:
        raise SetupHoldError(f"{where}: CLK rises {(clock[-1][0] - clear)/NS:.3f} ns after the write, "
                             f"sooner than {CLOCK_LOW/NS:g} ns")
    if data[0][0] < clear + DATA_DELAY - TOLERANCE:
        raise SetupHoldError(f"{where}: D moves {(data[0][0] - clear)/NS:.3f} ns after the write, "
                             f"sooner than {DATA_DELAY/NS:g} ns")
    for (start, duration, _), (later, _, _) in zip(data, data[1:]):
        if later < start + duration - TOLERANCE:
            raise SetupHoldError(f"{where}: D's edge at {later/NS:.3f} ns starts before the one before it ends "
                                 f"at {(start + duration)/NS:.3f} ns")
    for start, duration, _ in data + clock:
        if start + duration > at + WATCH + TOLERANCE:
            raise SetupHoldError(f"{where}: an edge ends at {(start + duration)/NS:.3f} ns, after the watch ends "
                                 f"at {(at + WATCH)/NS:.3f} ns")
    return data, clock


def timeline(case: Case) -> tuple[float, Edges, Edges]:
    """The time of the measured clock edge, and D's and CLK's edges."""
    at = earliest(case)
    return at, *edges(case, at)


# deck

def probe(cell: netlist.Subckt) -> netlist.Subckt:
    return probe_cell(cell, (*LATCH, *STAGES))


def settled(case: Case) -> dict[str, int]:
    return {"q": case.captured} | settled_levels(case.captured, clock=1)


def measures(case: Case, at: float) -> list[tuple[str, str]]:
    name = case.name
    start = at - ramp(case.clock_slew)/2
    limit = at + (1 + PUSHOUT)*case.delay
    end = at + WATCH
    worst = "min" if case.captured else "max"
    found = [(f"{name}_before", f"find v(q_{name}) at={start:.6e}"),
             (f"{name}_worst", f"{worst} v(q_{name}) from={limit:.6e} to={end:.6e}")]
    return found + [(f"{name}_{node}", f"find v({node}_{name}) at={end:.6e}") for node in settled(case)]


def deck(header: str, cell: netlist.Subckt, vdd: float, case: Case, load: float) -> str:
    at, data, clock = timeline(case)
    name = case.name
    nets = {"vdd": "vdd", "vss": "0"}
    nets |= {node: f"{node}_{name}" for node in ("d", "clk", "q", *LATCH, *STAGES)}
    start = {node: level if case.captured else 1 - level for node, level in LATCH.items()}
    lines = [f"* {cell.name}: {case.label}, table value plus allowance", header, cell.text(), bench.OPTIONS,
             f"vvdd vdd 0 {vdd:g}",
             f"x{name} {' '.join(nets[port.lower()] for port in cell.ports)} {cell.name}",
             f"vd_{name} d_{name} 0 pwl(\n{pwl(1 - case.captured, data, vdd)}\n+ )",
             f"vclk_{name} clk_{name} 0 pwl(\n{pwl(0, clock, vdd)}\n+ )",
             f"cq_{name} q_{name} 0 {load:g}",
             ".ic " + " ".join(f"v({node}_{name})={vdd*level:g}" for node, level in start.items())]

    stop = at + WATCH + MAX_STEP
    lines += [f".tran {MAX_STEP:g} {stop:.6e} 0 {MAX_STEP:g}", ".control", "run"]
    for measure_name, text in measures(case, at):
        lines += [f"meas tran {measure_name} {text}", f'echo "zidra: {measure_name} = $&{measure_name}"']
    return "\n".join([*lines, ".endc", ".end", ""])


# judgement

def judge(case: Case, values: dict[str, float], vdd: float) -> list[str]:
    """What went wrong in the case, nothing if it captured; a write that did not land is an error."""
    name = case.name
    before = values[f"{name}_before"]
    if abs(before - vdd*(1 - case.captured)) > CAPTURED_SHARE*vdd:
        raise SetupHoldError(f"{name}: the write of {1 - case.captured} did not land; Q is at {before:.3f} V "
                             f"as the measured CLK edge starts")
    faults = []
    worst = values[f"{name}_worst"]
    half = bench.DELAY_THRESHOLD*vdd
    if worst < half if case.captured else worst > half:
        faults.append(f"Q crossed back to {worst:.3f} V after the limit")
    end = values[f"{name}_q"]
    if abs(end - vdd*case.captured) > CAPTURED_SHARE*vdd:
        faults.append(f"q at {end:.3f} V at the end")
    volts = {node: values[f"{name}_{node}"] for node in settled_levels(case.captured, clock=1)}
    faults += [f"{node} at {volts[node]:.3f} V at the end" for node in unsettled(volts, case.captured, 1, vdd)]
    return faults


def note(case: Case, faults: list[str]) -> str:
    return (f"note: {case.label}: table {case.table/PS:.1f} ps, tested {case.tested/PS:.1f} ps: "
            f"{', '.join(faults)}")


def measure(header: str, cell: netlist.Subckt, vdd: float, folder: Path, corner_name: str) -> dict[Case, list[str]]:
    corner = library_corner(corner_name)
    if abs(vdd - corner.vdd) > 1e-6:
        raise SetupHoldError(f"the bench runs at {vdd:g} V, but corner {corner.name}'s Liberty is at {corner.vdd:g} V")
    cases, load = read_cases(library_path(corner))
    probed = probe(cell)
    # one small deck per case: in one deck of all 36 the step follows every instance's edges
    jobs = [spice.Job(case.name, deck(header, probed, vdd, case, load),
                      [name for name, _ in measures(case, timeline(case)[0])]) for case in cases]
    values = spice.run_all(jobs, folder)
    return {case: judge(case, values[case.name], vdd) for case in cases}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"{CELL} capturing at the setup and hold of its Liberty plus "
                                                 f"signoff's allowance, as a signoff bench")
    parser.parse_args(argv)
    try:
        header, cell, vdd, folder, _ = signoff_bench.inputs(CELL)
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError:
        print("dice_setuphold: SIGNOFF_CORNER is not set; run it as a signoff bench", file=sys.stderr)
        return 1
    except signoff_bench.BenchError as error:
        print(f"dice_setuphold: {error}", file=sys.stderr)
        return 1
    try:
        results = measure(header, cell, vdd, folder, corner)
    except (spice.SpiceError, netlist.NetlistError, SetupHoldError) as error:
        print(f"dice_setuphold: {error}", file=sys.stderr)
        return 1
    failed = [(case, faults) for case, faults in results.items() if faults]
    for case, faults in failed:
        print(note(case, faults))
    print(f"failed = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
