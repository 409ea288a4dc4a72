import argparse
import hashlib
import json
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from zidra.char import netlist, spice

ROOT = Path(__file__).resolve().parents[2]
CELL = "zi_dicetspc_1"
NETLIST = ROOT/"build"/"extracted"/f"{CELL}.spice"
PORTS = ("D", "CLK", "Q", "VDD", "VSS")
INNER = ("na", "nb", "nc", "nd", "ne", "x", "y", "clkb", "clki")
JUDGED = ("na", "nb", "nc", "nd", "q")
CORNERS = ("tt", "ss", "ff")
PROCESSES = 4

# pulse of the locked rows dice_qcrit_hold_single, dice_qcrit_hold_shared and dice_recover_yield
RISE = 10e-12
FALL = 200e-12

# 8 halvings of 1000 fC close on a 3.9 fC bracket
CEILING_FC = 1000.0
STEPS = 8

STRIKE = 1e-9
SETTLE = 10e-9
# a step of at most 5 ps resolves the 10 ps rise, which the charge check integrates
MAX_STEP = 5e-12
RAIL = 0.1
CHARGE_TOLERANCE = 0.02

LIMIT_ROWS = {"single": "dice_qcrit_hold_single", "shared": "dice_qcrit_hold_shared"}


class SeuError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    nodes: tuple[str, ...]
    stored: int
    clk: int
    limit: str | None
    data: int | None = None

    def __post_init__(self):
        if self.data is None:
            object.__setattr__(self, "data", self.stored)

    @property
    def name(self) -> str:
        data = f"_d{self.data}" if self.data != self.stored else ""
        return f"{'_'.join(self.nodes)}_q{self.stored}{data}_clk{self.clk}"


def cases() -> list[Case]:
    found = []
    for clk in (0, 1):
        for stored in (0, 1):
            for node in ("na", "nb", "nc", "nd", "ne"):
                found.append(Case((node,), stored, clk, "single" if clk == 0 else None))
    for stored in (0, 1):
        for node in ("x", "y"):
            found.append(Case((node,), stored, 1, None))
    for nodes in (("nb", "ne"), ("ne", "nd")):
        found.append(Case(nodes, 0, 0, "shared"))

    # clock buffer, D at the other value
    for node in ("clkb", "clki"):
        for stored in (0, 1):
            found.append(Case((node,), stored, 0, None, 1 - stored))
    return found


def levels(stored: int, clk: int, data: int | None = None) -> dict[str, int]:
    """Logic level of every inner node and Q with the value stored and D at data, by default the stored value."""
    data = stored if data is None else data
    if clk and data != stored:
        # after the edge x or y floats, so its level depends on when D moved
        raise SeuError(f"with CLK high, D is held at the stored value {stored}")
    found = {"na": stored, "nb": 1 - stored, "nc": stored, "nd": 1 - stored, "ne": 1 - stored, "q": stored,
             "clkb": 1 - clk, "clki": clk}
    if clk:
        # stage 1 and 2 evaluate: x is the complement of D, y follows D
        found |= {"x": 1 - data, "y": data}
    else:
        # precharge: x is the complement of D, y is high
        found |= {"x": 1 - data, "y": 1}
    return found


# bisection

@dataclass(frozen=True)
class Outcome:
    low_fc: float | None
    high_fc: float | None
    steps: int
    error: str = ""

    @property
    def above_ceiling(self) -> bool:
        return not self.error and self.high_fc is None

    @property
    def qcrit_fc(self) -> float | None:
        return None if self.error else self.high_fc


def bisect(names, judge, ceiling_fc: float = CEILING_FC, steps: int = STEPS) -> dict[str, Outcome]:
    """Least upsetting charge of each case; judge maps {case: fC} to {case: "held", "upset" or a failure}."""
    if not 1 <= steps <= STEPS:
        raise SeuError(f"a search takes 1 to {STEPS} steps, not {steps}")
    names = list(names)
    outcomes = {}

    def ask(charges: dict[str, float]) -> dict[str, str]:
        states = judge(charges) if charges else {}
        answered = {}
        for name, charge in charges.items():
            state = states.get(name)
            if state in ("held", "upset"):
                answered[name] = state
            else:
                outcomes[name] = Outcome(None, None, 0, f"at {charge:g} fC: {state or 'no result'}")
        return answered

    # zero charge and ceiling
    for name, state in ask(dict.fromkeys(names, 0.0)).items():
        if state == "upset":
            outcomes[name] = Outcome(None, None, 0, "upset with no charge at all")
    live = [name for name in names if name not in outcomes]
    brackets = {}
    for name, state in ask(dict.fromkeys(live, ceiling_fc)).items():
        if state == "held":
            outcomes[name] = Outcome(ceiling_fc, None, 0)
        else:
            brackets[name] = (0.0, ceiling_fc)

    # halvings
    for step in range(1, steps + 1):
        middles = {name: (low + high)/2 for name, (low, high) in brackets.items()}
        states = ask(middles)
        for name in middles:
            if name not in states:
                brackets.pop(name)
                continue
            low, high = brackets[name]
            brackets[name] = (low, middles[name]) if states[name] == "upset" else (middles[name], high)
    for name, (low, high) in brackets.items():
        outcomes[name] = Outcome(low, high, steps)
    return {name: outcomes[name] for name in names}


def least(outcomes) -> Outcome:
    """The case with the least critical charge; a failed case outranks every figure."""
    outcomes = list(outcomes)
    if not outcomes:
        raise SeuError("no case to take the least of")
    failed = [outcome for outcome in outcomes if outcome.error]
    if failed:
        return failed[0]
    upset = [outcome for outcome in outcomes if outcome.high_fc is not None]
    if not upset:
        return outcomes[0]
    return min(upset, key=lambda outcome: outcome.high_fc)


# decks

def probe(path: Path) -> netlist.Subckt:
    if not Path(path).is_file():
        raise SeuError(f"netlist {path} is missing; run 'make extract' first, or give --netlist")
    cell = netlist.read(Path(path), CELL)
    if cell.ports != PORTS:
        raise netlist.NetlistError(f"{CELL} has ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    return netlist.expose(cell, INNER, f"{CELL}_strike")


def expected(trials: dict[str, tuple[Case, float]]) -> list[str]:
    names = []
    for label, (case, charge) in trials.items():
        names += [f"{label}_{node}_end" for node in JUDGED]
        if charge > 0:
            names += [f"{label}_charge_{node}" for node in case.nodes]
    return names


def strike_lines(net: str, tag: str, level: int, charge_fc: float, at: float) -> list[str]:
    # a high node loses the charge to ground and a low node gains it from ground
    peak = charge_fc*1e-15/(FALL - RISE)
    ends = f"strike_{tag} 0" if level else f"0 strike_{tag}"
    return [f"vsense_{tag} {net} strike_{tag} 0",
            f"istrike_{tag} {ends} exp(0 {peak:.6e} {at:.6g} {RISE:g} {at:.6g} {FALL:g})"]


def deck(header: str, cell: netlist.Subckt, vdd: float, trials: dict[str, tuple[Case, float]], title: str) -> str:
    """One instance of the cell for each trial, each with its own clock, data and strike."""
    end = STRIKE + SETTLE
    inner = cell.ports[len(PORTS):]
    lines, initial, measures = [], [], []
    for label, (case, charge) in trials.items():
        level = levels(case.stored, case.clk, case.data)
        nets = " ".join(f"{label}_{node}" for node in inner)
        lines += [f"vclk_{label} {label}_clk 0 {vdd*case.clk:g}",
                  f"vd_{label} {label}_d 0 {vdd*case.data:g}",
                  f"x{label} {label}_d {label}_clk {label}_q vdd 0 {nets} {cell.name}"]
        if charge > 0:
            for node in case.nodes:
                lines += strike_lines(f"{label}_{node}", f"{label}_{node}", level[node], charge, STRIKE)
                measures.append(f"meas tran {label}_charge_{node} integ i(vsense_{label}_{node}) from=0 to={end:g}")
        # ne is left to the operating point, which finds it between nb and nd
        initial += [f"v({label}_{node})={level[node]*vdd:g}" for node in INNER if node != "ne"]
        measures += [f"meas tran {label}_{node}_end find v({label}_{node}) at={end:g}" for node in JUDGED]
    measures += [f'echo "zidra: {name} = $&{name}"' for name in expected(trials)]
    body = "\n".join(lines)
    measure_lines = "\n".join(measures)
    return f"""* {cell.name}: {title}
{header}
{cell.text()}
vvdd vdd 0 {vdd:g}
{body}
.ic {' '.join(initial)}
.tran 1p {end:g} 0 {MAX_STEP:g}
.control
run
{measure_lines}
.endc
.end
"""


def end_state(values: dict[str, float], label: str, case: Case, charge_fc: float, vdd: float) -> str:
    """'held' when Q and the latch keep the stored value, 'upset' otherwise, or why the run is void."""
    for node in case.nodes if charge_fc > 0 else ():
        taken = abs(values[f"{label}_charge_{node}"])*1e15
        if abs(taken - charge_fc) > CHARGE_TOLERANCE*charge_fc:
            return f"{taken:.2f} fC reached {node}, not {charge_fc:g} fC within {CHARGE_TOLERANCE:.0%}"
    level = levels(case.stored, case.clk, case.data)
    # a latch left between the rails after the settling time is counted as upset
    held = all(abs(values[f"{label}_{node}_end"] - level[node]*vdd) <= RAIL*vdd for node in JUDGED)
    return "held" if held else "upset"


# runs

@dataclass
class Runner:
    header: str
    cell: netlist.Subckt
    vdd: float
    folder: Path
    corner: str
    processes: int = PROCESSES

    def __post_init__(self):
        self.seconds: dict[str, float] = {}
        self.runs: dict[str, int] = {}

    def one(self, case: Case, charge: float) -> str:
        name = f"{case.name}_q{charge:g}fC"
        trials = {"s": (case, charge)}
        title = (f"{', '.join(case.nodes)} struck with {charge:g} fC, {case.stored} stored, D {case.data}, "
                 f"CLK {'high' if case.clk else 'low'}")
        start = time.monotonic()
        try:
            values = spice.run(spice.Job(name, deck(self.header, self.cell, self.vdd, trials, title),
                                         expected(trials)), self.folder/case.name/name)
            return end_state(values, "s", case, charge, self.vdd)
        except spice.SpiceError as error:
            return str(error)
        finally:
            self.seconds[case.name] = self.seconds.get(case.name, 0.0) + time.monotonic() - start
            self.runs[case.name] = self.runs.get(case.name, 0) + 1

    def judge(self, by_name: dict[str, Case]):
        def judge(charges: dict[str, float]) -> dict[str, str]:
            with ThreadPoolExecutor(max_workers=self.processes) as pool:
                futures = {name: pool.submit(self.one, by_name[name], charge) for name, charge in charges.items()}
                return {name: future.result() for name, future in futures.items()}
        return judge


# report

def limits(path: Path = spice.LIMITS) -> dict[str, dict]:
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise SeuError(f"cannot read the limits from {path}: {error}") from None
    missing = [name for name in LIMIT_ROWS.values() if name not in rows or "min" not in rows[name]]
    if missing:
        raise SeuError(f"{path} has no limit {', '.join(missing)}")
    return {kind: rows[name] for kind, name in LIMIT_ROWS.items()}


def figure(outcome: Outcome):
    if outcome.error:
        return None
    return "above ceiling" if outcome.above_ceiling else round(outcome.high_fc, 3)


def case_line(case: Case, outcome: Outcome, corner: str, seconds: float, runs: int) -> dict:
    return {
        "result": "case", "case": case.name, "nodes": list(case.nodes), "stored": case.stored, "d": case.data,
        "clk": case.clk, "limit": case.limit, "corner": corner, "qcrit_fc": figure(outcome),
        "bracket_fc": [outcome.low_fc, outcome.high_fc], "steps": outcome.steps,
        "above_ceiling": outcome.above_ceiling, "failed": bool(outcome.error), "reason": outcome.error,
        "transients": runs, "wall_time_s": round(seconds, 1),
    }


def misses(lines: list[dict], rows: dict[str, dict]) -> list[str]:
    found = []
    for line in lines:
        if line["result"] != "case":
            continue
        where = f"{line['case']} at {line['corner']}"
        if line["failed"]:
            found.append(f"{where}: failed, {line['reason']}")
            continue
        if line["limit"] is None or line["above_ceiling"]:
            continue
        row = rows[line["limit"]]
        if line["corner"] in row.get("corners", CORNERS) and line["qcrit_fc"] < row["min"]:
            found.append(f"{where}: {line['qcrit_fc']:g} fC, below the {row['name']} limit of {row['min']:g} fC")
    return found


def summary_lines(by_corner: dict[str, dict[Case, Outcome]], rows: dict[str, dict]) -> list[dict]:
    lines = []
    for corner, outcomes in by_corner.items():
        for kind, row in rows.items():
            chosen = [case for case in outcomes if case.limit == kind]
            worst = least(outcomes[case] for case in chosen)
            worst_case = next(case for case in chosen if outcomes[case] is worst)
            lines.append({
                "result": "figure", "figure": row.get("figure"), "limit_row": row["name"], "corner": corner,
                "qcrit_fc": figure(worst), "worst_case": worst_case.name, "min_fc": row["min"],
                "meets": not worst.error and (worst.above_ceiling or worst.qcrit_fc >= row["min"]),
            })
    return lines


def refuse_reused(run: str, out: Path, folder: Path) -> None:
    if folder.exists():
        raise SeuError(f"run folder {folder} exists; give a fresh run name")
    if out.is_file() and any(json.loads(line).get("run") == run for line in out.read_text().splitlines() if line):
        raise SeuError(f"{out} already reports run {run}; give a fresh run name")


def study(run: str, out: Path, netlist_path: Path, corner_names, processes: int = PROCESSES) -> list[dict]:
    folder = spice.runs_folder(run)
    refuse_reused(run, out, folder)
    rows = limits()
    cell = probe(netlist_path)
    sha1 = hashlib.sha1(Path(netlist_path).read_bytes()).hexdigest()[:12]
    every = spice.corners()
    missing = [name for name in corner_names if name not in every]
    if missing:
        raise SeuError(f"no corner {', '.join(missing)} in {spice.LIMITS}")

    lines, by_corner = [], {}
    for name in corner_names:
        corner = every[name]
        runner = Runner(spice.header(corner, []), cell, corner.vdd, folder/name, name, processes)
        chosen = cases()
        start = time.monotonic()
        outcomes = bisect([case.name for case in chosen], runner.judge({case.name: case for case in chosen}))
        wall = time.monotonic() - start
        by_corner[name] = {case: outcomes[case.name] for case in chosen}
        lines += [case_line(case, outcomes[case.name], name, runner.seconds.get(case.name, 0.0),
                            runner.runs.get(case.name, 0)) for case in chosen]
        lines.append({"result": "corner", "corner": name, "process": corner.process, "vdd": corner.vdd,
                      "temp_c": corner.temp, "cases": len(chosen), "transients": sum(runner.runs.values()),
                      "processes": processes, "wall_time_s": round(wall, 1)})

    lines += summary_lines(by_corner, rows)
    lines.append({
        "result": "setup", "cell": CELL, "netlist": shown(netlist_path), "netlist_sha1": sha1,
        "rise_ps": RISE*1e12, "fall_ps": FALL*1e12, "strike_ns": STRIKE*1e9,
        "judged_ns_after_strike": SETTLE*1e9, "max_step_ps": MAX_STEP*1e12, "ceiling_fc": CEILING_FC,
        "steps": STEPS, "upset_when": f"na, nb, nc, nd or Q more than {RAIL:.0%} of VDD from its stored level",
        "direction": "a high node loses the charge, a low node gains it; ne is high with 0 stored, "
                     "clkb high and clki low with CLK low",
        "d": "held at the stored value, except in the clkb and clki cases, where it is at the other value",
        "charge_tolerance": CHARGE_TOLERANCE,
    })
    return [{"run": run, **line, "netlist_sha1": sha1} for line in lines]


def shown(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"critical charge of {CELL}'s inner nodes by bisection")
    parser.add_argument("--run", required=True, help="run name, a folder under the runs folder that must not exist yet")
    parser.add_argument("--out", required=True, type=Path, help="JSON lines, one result a line")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"netlist holding {CELL} (default: the extraction)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--processes", type=int, default=PROCESSES, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if args.processes < 1:
        parser.error("--processes must be at least 1")
    try:
        lines = study(args.run, args.out, args.netlist, args.corners, args.processes)
        rows = limits()
    except (SeuError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"seu: {error}", file=sys.stderr)
        return 1

    args.out.write_text("".join(json.dumps(line) + "\n" for line in lines))
    for line in lines:
        if line["result"] == "case":
            shown_figure = "failed" if line["failed"] else line["qcrit_fc"]
            print(f"{line['corner']:3} {line['case']:18} {shown_figure}")
    found = misses(lines, rows)
    for text in found:
        print(f"miss: {text}")
    print(f"seu: {len(found)} misses; report in {args.out}")
    return 1 if any(line.get("failed") for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
