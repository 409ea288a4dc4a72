import argparse
import sys
import warnings
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.types import Group

from zidra.char import liberty, netlist, signoff_bench, spice
from zidra.char.dice_retention import levels, probe_cell
from zidra.char.sequential import ramp

CELL = "zi_dicetspc_1"
NODES = ("q", "na", "nb", "nc", "nd")

LIBRARY = spice.ROOT/"lib"
TYPICAL = "zidra_tt_3p30V_25C.lib"
LIBERTIES = (TYPICAL, "zidra_ss_3p00V_125C.lib", "zidra_ff_3p60V_m40C.lib")
TIME_UNIT = "1ns"
NS = 1e-9

# drive, load and judgement
SOURCE_OHMS = 50
LOAD = 10e-15
DATA_SLEW = 0.3e-9
SHARE = 0.1

# timeline of a case; D moves after the largest hold of the committed Liberty
LEAD = 1e-9
WRITE_WIDTH = 2e-9
SETUP = 2e-9
HOLD_MARGIN = 1e-9
EARLIEST_MOVE = 2e-9
# judge the capture just before D moves, because at ss Q reaches 90 % only about 1.3 ns after
# CLK's 50 % point, and D may move 2 ns after it
CAPTURE_LEAD = 0.5e-9
FALL_DELAY = 2e-9
WATCH = 5e-9
MAX_STEP = 100e-12
ORDER = (1, 0)


class ClkFallError(Exception):
    pass


def group(parent: Group, kind: str, name: str, where: str) -> Group:
    found = parent.get_groups(kind, name)
    if len(found) != 1:
        raise ClkFallError(f"{where} has {len(found) or 'no'} {kind} {name}{' groups' if found else ''}")
    return found[0]


def attribute(parent: Group, name: str, where: str):
    found = parent.get_attributes(name)
    if len(found) != 1:
        raise ClkFallError(f"{where} has {len(found) or 'no'} {name}{' attributes' if found else ''}")
    return found[0]


def array(parent: Group, name: str, where: str) -> np.ndarray:
    value = attribute(parent, name, where)
    shown = " ".join(", ".join(map(str, value)).split())[:60] if isinstance(value, list) else value
    # older numpy only warns on a word that is not a number and keeps the numbers before it, so the
    # warning is raised as an error
    try:
        with warnings.catch_warnings(action="error"):
            values = parent.get_array(name)
    except (AttributeError, TypeError, ValueError, Warning):
        raise ClkFallError(f"{where}: {name} {shown} is not a table of numbers") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ClkFallError(f"{where}: {name} {shown} is empty or not finite")
    return values


def arcs(pin: Group, kind: str) -> list[Group]:
    return [timing for timing in pin.get_groups("timing")
            if [liberty.unquote(value) for value in timing.get_attributes("timing_type")] == [kind]]


def read_cell(path: Path) -> Group:
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise ClkFallError(str(error)) from None
    if library.group_name != "library":
        raise ClkFallError(f"{path} holds a {library.group_name} group, not a library")
    unit = liberty.unquote(attribute(library, "time_unit", str(path)))
    if unit != TIME_UNIT:
        raise ClkFallError(f"{path} has time_unit {unit}, not {TIME_UNIT}")
    return group(library, "cell", CELL, str(path))


def clock_slews(path: Path) -> list[float]:
    """Clock slews of the CLK-to-Q tables, in s, up to CLK's max_transition."""
    cell = read_cell(path)
    where = f"{path}: {CELL}"
    found = arcs(group(cell, "pin", "Q", where), "rising_edge")
    if len(found) != 1:
        raise ClkFallError(f"{where} pin Q has {len(found) or 'no'} rising_edge timing groups, not one")
    tables = found[0].groups
    if not tables:
        raise ClkFallError(f"{where} pin Q: the rising_edge arc has no table")
    indexes = [array(table, "index_1", f"{where} pin Q {table.group_name}").ravel().tolist() for table in tables]
    index = indexes[0]
    if any(other != index for other in indexes):
        raise ClkFallError(f"{where} pin Q: the tables of the rising_edge arc have different clock slews")
    if any(later <= earlier for earlier, later in zip(index, index[1:])) or index[0] <= 0:
        raise ClkFallError(f"{where} pin Q: the clock slews {index} do not rise from above 0")

    value = attribute(group(cell, "pin", "CLK", where), "max_transition", f"{where} pin CLK")
    try:
        limit = float(value)
    except (TypeError, ValueError):
        raise ClkFallError(f"{where} pin CLK: max_transition '{value}' is not a number") from None
    slews = [slew*NS for slew in index if slew <= limit*(1 + 1e-9)]
    if not slews:
        raise ClkFallError(f"{where}: no clock slew of the CLK-to-Q arc is within CLK's max_transition of {limit:g} ns")
    return slews


def largest_hold(paths: list[Path]) -> float:
    """Largest hold_rising constraint of pin D over the files, in s."""
    largest = None
    for path in paths:
        where = f"{path}: {CELL} pin D"
        holds = arcs(group(read_cell(path), "pin", "D", f"{path}: {CELL}"), "hold_rising")
        if not holds:
            raise ClkFallError(f"{where} has no hold_rising timing group")
        for timing in holds:
            for edge in ("rise_constraint", "fall_constraint"):
                found = timing.get_groups(edge)
                if len(found) != 1:
                    raise ClkFallError(f"{where}: the hold_rising group has {len(found) or 'no'} {edge} tables")
                value = float(array(found[0], "values", f"{where} hold_rising {edge}").max())
                largest = value if largest is None else max(largest, value)
    if largest is None:
        raise ClkFallError("no Liberty file to read the hold time from")
    return largest*NS


Edges = list[tuple[float, float, int]]


@dataclass(frozen=True)
class Case:
    stored: int
    slew: float
    index: int
    edge: float
    capture: float
    move: float
    fall: float
    judge: float

    @property
    def name(self) -> str:
        return f"q{self.stored}_s{self.index}"


def move_delay(hold: float) -> float:
    return max(hold + HOLD_MARGIN, EARLIEST_MOVE)


def timeline(slews: list[float], hold: float) -> tuple[list[Case], Edges, Edges]:
    """Cases one after another, with the edges of D and CLK as (start, ramp, level)."""
    fast = ramp(min(slews))
    data_ramp = ramp(DATA_SLEW)
    cases, data, clock = [], [], []
    level = 1 - ORDER[0]
    start = 0.0
    for index, slew in enumerate(slews):
        for stored in ORDER:
            # write the other value first, so that each capture turns the latch over
            if level != 1 - stored:
                data.append((start, data_ramp, 1 - stored))
            write = start + data_ramp + LEAD
            clock.append((write, fast, 1))
            clock.append((write + fast + WRITE_WIDTH, fast, 0))
            turn = write + 2*fast + WRITE_WIDTH + LEAD
            data.append((turn, data_ramp, stored))
            middle = turn + data_ramp + SETUP
            edge = middle - fast/2
            clock.append((edge, fast, 1))
            move = middle + move_delay(hold)
            data.append((move, data_ramp, 1 - stored))
            level = 1 - stored
            fall = move + data_ramp + FALL_DELAY
            clock.append((fall, ramp(slew), 0))
            judge = fall + ramp(slew) + WATCH
            cases.append(Case(stored, slew, index, edge, move - CAPTURE_LEAD, move, fall, judge))
            start = judge
    return cases, data, clock


def pwl(first: int, edges: Edges, vdd: float) -> str:
    points = [(0.0, first)]
    for start, duration, level in edges:
        if start > points[-1][0]:
            points.append((start, points[-1][1]))
        points.append((start + duration, level))
    return "\n".join(f"+ {time:.6e} {vdd*level:g}" for time, level in points)


def measures(case: Case) -> list[tuple[str, str]]:
    worst = "min" if case.stored else "max"
    found = [(f"{case.name}_q_before", f"find v(q) at={case.edge:.6e}"),
             (f"{case.name}_q_capture", f"find v(q) at={case.capture:.6e}"),
             (f"{case.name}_q_worst", f"{worst} v(q) from={case.capture:.6e} to={case.judge:.6e}")]
    found += [(f"{case.name}_{node}", f"find v({node}) at={case.judge:.6e}") for node in NODES]
    return found


def deck(header: str, probe: netlist.Subckt, vdd: float, slews: list[float], hold: float) -> str:
    cases, data, clock = timeline(slews, hold)
    start = " ".join(f"v({node})={vdd*level:g}" for node, level in levels(1 - ORDER[0]).items())
    stop = cases[-1].judge + LEAD
    control = "\n".join(f'meas tran {name} {text}\necho "zidra: {name} = $&{name}"'
                        for case in cases for name, text in measures(case))
    return f"""* {probe.name}: a captured value while D moves to the other and CLK falls slowly, {len(cases)} cases
{header}
{probe.text()}
.option method=gear
vvdd vdd 0 {vdd}
vd d_source 0 pwl(
{pwl(1 - ORDER[0], data, vdd)}
+ )
rd d_source d {SOURCE_OHMS}
vclk clk_source 0 pwl(
{pwl(0, clock, vdd)}
+ )
rclk clk_source clk {SOURCE_OHMS}
cq q 0 {LOAD:g}
xdut d clk q vdd 0 na nb nc nd {probe.name}
.ic {start}
.tran 10p {stop:.6e} 0 {MAX_STEP:g}
.control
run
{control}
.endc
.end
"""


def held(case: Case, values: dict[str, float], vdd: float) -> bool:
    """Whether the case kept its value; a write or capture that did not land is an error."""
    before = values[f"{case.name}_q_before"]
    if abs(before - vdd*(1 - case.stored)) > SHARE*vdd:
        raise ClkFallError(f"{case.name}: the write of {1 - case.stored} before the capture did not land; "
                           f"q is at {before:.3f} V as CLK rises")
    captured = values[f"{case.name}_q_capture"]
    if abs(captured - vdd*case.stored) > SHARE*vdd:
        raise ClkFallError(f"{case.name}: {case.stored} was not captured; q is at {captured:.3f} V "
                           f"{CAPTURE_LEAD/NS:g} ns before D moves")
    worst = values[f"{case.name}_q_worst"]
    crossed = worst < vdd/2 if case.stored else worst > vdd/2
    settled = all(abs(values[f"{case.name}_{node}"] - vdd*level) <= SHARE*vdd
                  for node, level in levels(case.stored).items())
    return settled and not crossed


def held_slew(results: dict[Case, bool], stored=(0, 1)) -> float:
    """Largest slew in s at which the cases of that slew and of every smaller one held, 0 if none."""
    largest = 0.0
    for slew in sorted({case.slew for case in results}):
        if not all(kept for case, kept in results.items() if case.slew == slew and case.stored in stored):
            break
        largest = slew
    return largest


def summary(results: dict[Case, bool]) -> dict[str, float]:
    return {"held_ns": held_slew(results)/NS,
            "held_ns_q0": held_slew(results, (0,))/NS,
            "held_ns_q1": held_slew(results, (1,))/NS}


def notes(results: dict[Case, bool]) -> list[str]:
    return [f"note: q{case.stored} slew {case.slew/NS:g} ns: {'held' if kept else 'lost'}"
            for case, kept in sorted(results.items(), key=lambda item: (item[0].stored, item[0].slew), reverse=True)]


def measure(header: str, cell: netlist.Subckt, vdd: float, folder: Path) -> dict[Case, bool]:
    slews = clock_slews(LIBRARY/TYPICAL)
    hold = largest_hold([LIBRARY/name for name in LIBERTIES])
    probe = probe_cell(cell)
    cases, _, _ = timeline(slews, hold)
    expected = [name for case in cases for name, _ in measures(case)]
    values = spice.run_all([spice.Job("clk_fall", deck(header, probe, vdd, slews, hold), expected)], folder)["clk_fall"]
    return {case: held(case, values, vdd) for case in cases}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"{CELL} keeping a captured value while D moves and CLK falls "
                                                 f"slowly, as a signoff bench")
    parser.parse_args(argv)
    try:
        header, cell, vdd, folder, _ = signoff_bench.inputs(CELL)
    except signoff_bench.BenchError as error:
        print(f"dice_clk_fall: {error}", file=sys.stderr)
        return 1
    try:
        results = measure(header, cell, vdd, folder)
    except (spice.SpiceError, netlist.NetlistError, ClkFallError) as error:
        print(f"dice_clk_fall: {error}", file=sys.stderr)
        return 1
    for line in notes(results):
        print(line)
    for name, value in summary(results).items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
