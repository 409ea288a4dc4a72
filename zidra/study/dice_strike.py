import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from zidra.char import netlist, spice

ROOT = Path(__file__).resolve().parents[2]
FORMS = {
    "paper": (ROOT/"zidra"/"study"/"dice_paper.cdl", "zi_dicetspc_paper"),
    "split": (ROOT/"cells"/"zi_dicetspc_1.cdl", "zi_dicetspc_1"),
}
CASES = (
    ("paper", ("nb", "nd")),
    ("paper", ("nb",)),
    ("paper", ("nd",)),
    ("split", ("nb", "ne")),
    ("split", ("ne", "nd")),
    ("split", ("ne",)),
    ("split", ("nb",)),
    ("split", ("nd",)),
)
CORNER = "tt"
PORTS = ("D", "CLK", "Q", "VDD", "VSS")
LATCH = ("na", "nb", "nc", "nd")

# pulse of the locked rows dice_recover_yield and dice_qcrit_*
RISE = 10e-12
FALL = 200e-12
PULSE_SOURCE = ("signoff/zidra.limits.toml, rows dice_recover_yield, dice_qcrit_hold_single and "
                "dice_qcrit_hold_shared: double-exponential pulse (10 ps, 200 ps)")

# 1024 fC is about twice the largest single-node charge expected and halves to whole femtocoulombs,
# so 8 steps close on a 4 fC bracket
CEILING_FC = 1024.0
STEPS = 8

STRIKE = 1e-9
SETTLE = 10e-9
# a step of at most 5 ps resolves the 10 ps rise, which the charge check integrates
MAX_STEP = 5e-12

# stored 0 with CLK low, and its upset image
OLD = {"na": 0, "nb": 1, "nc": 0, "nd": 1, "q": 0}
NEW = {node: 1 - level for node, level in OLD.items()}
RAIL = 0.1

# charge check
CHECK_FORM = "split"
CHECK_NODES = ("nb", "ne")
CHECK_FC = 100.0
CHECK_TOLERANCE = 0.01


class StrikeError(Exception):
    pass


@dataclass(frozen=True)
class Outcome:
    low_fc: float
    high_fc: float | None
    steps: int

    @property
    def qcrit_fc(self) -> float | None:
        return self.high_fc


def case_name(form: str, nodes) -> str:
    return "_".join((form, *nodes))


def bisect(names, judge, ceiling_fc: float = CEILING_FC, steps: int = STEPS) -> dict[str, Outcome]:
    """Least charge that upsets each case; judge maps {case: charge} to {case: "old" or "new"}."""
    names = list(names)

    def ask(charges: dict[str, float]) -> dict[str, str]:
        states = judge(charges)
        for name, charge in charges.items():
            state = states.get(name)
            if state not in ("old", "new"):
                raise StrikeError(f"{name} at {charge:g} fC ends neither in the stored nor in the upset state ({state})")
        return {name: states[name] for name in charges}

    # zero charge and ceiling
    for name, state in ask(dict.fromkeys(names, 0.0)).items():
        if state == "new":
            raise StrikeError(f"{name} is upset with no charge at all")
    brackets = {}
    outcomes = {}
    for name, state in ask(dict.fromkeys(names, ceiling_fc)).items():
        if state == "old":
            outcomes[name] = Outcome(ceiling_fc, None, 0)
        else:
            brackets[name] = (0.0, ceiling_fc)

    # bisection
    for _ in range(steps):
        if not brackets:
            break
        middles = {name: (low + high)/2 for name, (low, high) in brackets.items()}
        for name, state in ask(middles).items():
            low, high = brackets[name]
            brackets[name] = (low, middles[name]) if state == "new" else (middles[name], high)
    for name, (low, high) in brackets.items():
        outcomes[name] = Outcome(low, high, steps)
    return {name: outcomes[name] for name in names}


def end_state(levels: dict[str, float], vdd: float) -> str:
    for state, pattern in (("old", OLD), ("new", NEW)):
        if all(abs(levels[f"{node}_end"] - level*vdd) <= RAIL*vdd for node, level in pattern.items()):
            return state
    return "undecided"


def probe(form: str) -> netlist.Subckt:
    path, name = FORMS[form]
    cell = netlist.read(path, name)
    if cell.ports != PORTS:
        raise netlist.NetlistError(f"{name} has ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    inner = LATCH + (("ne",) if "ne" in cell.nets() else ())
    return netlist.expose(cell, inner, f"{name}_strike")


def expected(nodes, check: bool = False) -> list[str]:
    names = [f"{node}_end" for node in OLD]
    if check:
        names += [f"{kind}_{node}" for node in nodes for kind in ("charge", "start", "least")]
    return names


def deck(header: str, cell: netlist.Subckt, nodes, charge_fc: float, vdd: float, check: bool = False) -> str:
    missing = [node for node in nodes if node not in cell.ports[len(PORTS):]]
    if missing:
        raise netlist.NetlistError(f"{cell.name} has no port {', '.join(missing)} to strike")
    end = STRIKE + SETTLE
    peak = charge_fc*1e-15/(FALL - RISE)

    # each strike hangs on a 0 V sensor, whose current is the one taken from the node
    strikes = []
    for node in nodes:
        strikes.append(f"vsense_{node} {node} strike_{node} 0")
        strikes.append(f"istrike_{node} strike_{node} 0 exp(0 {peak:.6e} {STRIKE:g} {RISE:g} {STRIKE:g} {FALL:g})")

    measures = [f"meas tran {node}_end find v({node}) at={end:g}" for node in OLD]
    if check:
        for node in nodes:
            measures.append(f"meas tran charge_{node} integ i(vsense_{node}) from=0 to={end:g}")
            measures.append(f"meas tran start_{node} find v({node}) at={STRIKE/2:g}")
            measures.append(f"meas tran least_{node} min v({node}) from={STRIKE:g} to={end:g}")
    measures += [f'echo "zidra: {name} = $&{name}"' for name in expected(nodes, check)]

    initial = " ".join(f"v({node})={level*vdd:g}" for node, level in OLD.items() if node in LATCH)
    inner = " ".join(cell.ports[len(PORTS):])
    strike_lines = "\n".join(strikes)
    measure_lines = "\n".join(measures)
    return f"""* {cell.name}: {', '.join(nodes)} struck with {charge_fc:g} fC each, CLK low, 0 stored
{header}
{cell.text()}
vvdd vdd 0 {vdd:g}
vd d 0 0
vclk clk 0 0
xdut d clk q vdd 0 {inner} {cell.name}
{strike_lines}
.ic {initial}
.tran 1p {end:g} 0 {MAX_STEP:g}
.control
run
{measure_lines}
.endc
.end
"""


def keep(folder: Path, name: str, charge_fc: float) -> None:
    # spice.run writes every step of a case to one file name; each step is kept under its charge
    for suffix in (".sp", ".out"):
        (folder/f"{name}{suffix}").replace(folder/f"q{charge_fc:g}fC{suffix}")


def ngspice_judge(header: str, cells: dict[str, netlist.Subckt], vdd: float, folder: Path):
    cases = {case_name(form, struck): (form, struck) for form, struck in CASES}

    def judge(charges: dict[str, float]) -> dict[str, str]:
        jobs = []
        for name, charge in charges.items():
            form, struck = cases[name]
            jobs.append(spice.Job(name, deck(header, cells[form], struck, charge, vdd), expected(struck)))
        values = spice.run_all(jobs, folder)
        for name, charge in charges.items():
            keep(folder/name, name, charge)
        return {name: end_state(values[name], vdd) for name in charges}

    return judge


def charge_check(header: str, cell: netlist.Subckt, vdd: float, folder: Path) -> dict:
    job = spice.Job("charge_check", deck(header, cell, CHECK_NODES, CHECK_FC, vdd, check=True),
                    expected(CHECK_NODES, check=True))
    values = spice.run(job, folder)
    injected = {node: values[f"charge_{node}"]*1e15 for node in CHECK_NODES}
    drop = {node: values[f"start_{node}"] - values[f"least_{node}"] for node in CHECK_NODES}
    for node in CHECK_NODES:
        if abs(injected[node] - CHECK_FC) > CHECK_TOLERANCE*CHECK_FC:
            raise StrikeError(f"charge check: {injected[node]:.3f} fC taken from {node}, not {CHECK_FC:g} fC "
                              f"within {CHECK_TOLERANCE:.0%}")
        if drop[node] < RAIL*vdd:
            raise StrikeError(f"charge check: {node} falls by {drop[node]:.3f} V only; the strike does not pull it down")
    return {
        "check": "injected charge", "form": CHECK_FORM, "cell": cell.name.removesuffix("_strike"),
        "nodes": list(CHECK_NODES), "charge_fc": CHECK_FC,
        "injected_fc": {node: round(value, 3) for node, value in injected.items()},
        "drop_v": {node: round(value, 3) for node, value in drop.items()},
        "tolerance": CHECK_TOLERANCE, "result": "pass",
    }


def record(form: str, nodes, outcome: Outcome, corner: str, run: str) -> dict:
    return {
        "form": form, "cell": FORMS[form][1], "nodes": list(nodes),
        "qcrit_fc": "above ceiling" if outcome.qcrit_fc is None else outcome.qcrit_fc,
        "bracket_fc": [outcome.low_fc, outcome.high_fc], "steps": outcome.steps,
        "stored": 0, "clk": 0, "judged_ns_after_strike": SETTLE*1e9,
        "upset_when": f"na, nb, nc, nd and Q within {RAIL:.0%} of VDD of 1, 0, 1, 0 and 1",
        "rise_ps": RISE*1e12, "fall_ps": FALL*1e12, "pulse_source": PULSE_SOURCE,
        "ceiling_fc": CEILING_FC, "corner": corner, "run": run,
    }


def study(run: str) -> list[dict]:
    folder = spice.runs_folder(run)
    if folder.exists():
        raise StrikeError(f"run folder {folder} exists; give a fresh run name")
    corner = spice.corners()[CORNER]
    header = spice.header(corner, [])
    cells = {form: probe(form) for form in FORMS}

    check = charge_check(header, cells[CHECK_FORM], corner.vdd, folder/"charge_check")
    judge = ngspice_judge(header, cells, corner.vdd, folder)
    outcomes = bisect([case_name(form, nodes) for form, nodes in CASES], judge)
    lines = [record(form, nodes, outcomes[case_name(form, nodes)], corner.name, run) for form, nodes in CASES]
    return lines + [check | {"corner": corner.name, "run": run}]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="critical charge of the paper's and the split equaliser of zi_dicetspc_1, CLK low, 0 stored")
    parser.add_argument("--run", required=True, help="run name, fresh for every run")
    parser.add_argument("--out", required=True, type=Path, help="JSON lines, one for each case")
    args = parser.parse_args(argv)
    try:
        lines = study(args.run)
    except (StrikeError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"dice_strike: {error}", file=sys.stderr)
        return 1
    text = "".join(json.dumps(line) + "\n" for line in lines)
    print(text, end="")
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
