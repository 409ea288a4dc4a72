import argparse
import sys
from pathlib import Path

from zidra.char import netlist, signoff_bench, spice

CELL = "zi_puf_1"
PORTS = ("EN", "Q", "VDD", "VSS")

EDGE = 1e-9
RAMP = 100e-12
DECIDE = 5e-9
# a sample decided by a few tens of uV of offset takes the other side at a 10 ps step;
# at 5 ps all 200 samples agree with runs at 2 ps and 1 ps
STEP = 5e-12
# a measure on the transient's final point can fail, so the run goes on a little past the last one
BEYOND = 100e-12
SPLIT = 0.9
PRECHARGED = 0.9
RAIL = 0.1


class DecisionError(Exception):
    pass


def probe_cell(cell: netlist.Subckt) -> netlist.Subckt:
    if cell.ports != PORTS:
        raise netlist.NetlistError(f"{cell.name} has ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    return netlist.expose(cell, ["P", "N"], f"{cell.name}_probe")


def en_rises() -> float:
    """EN at 50 %, which the linear ramp reaches halfway."""
    return EDGE + RAMP/2


def deck(header: str, probe: netlist.Subckt, vdd: float, cload: float) -> str:
    decided = en_rises() + DECIDE
    return f"""* {probe.name}: one sample, EN rises at {EDGE*1e9:g} ns, {cload:g} F on Q
{header}
{probe.text()}
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 {EDGE:.6g} 0 {EDGE+RAMP:.6g} {vdd})
xdut en q vdd 0 p n {probe.name}
cload q 0 {cload}
.control
tran {STEP:.6g} {decided+BEYOND:.6g}
meas tran p_before find v(p) at={EDGE:.6g}
meas tran n_before find v(n) at={EDGE:.6g}
meas tran q_before find v(q) at={EDGE:.6g}
meas tran p_decided find v(p) at={decided:.6g}
meas tran n_decided find v(n) at={decided:.6g}
meas tran q_decided find v(q) at={decided:.6g}
let split = abs(v(p) - v(n))
meas tran t_split when split={SPLIT*vdd:.6g} rise=1
echo "zidra: p_before = $&p_before"
echo "zidra: n_before = $&n_before"
echo "zidra: q_before = $&q_before"
echo "zidra: p_decided = $&p_decided"
echo "zidra: n_decided = $&n_decided"
echo "zidra: q_decided = $&q_decided"
echo "zidra: t_split = $&t_split"
.endc
.end
"""


EXPECTED = ["p_before", "n_before", "q_before", "p_decided", "n_decided", "q_decided", "t_split"]


def check_precharge(values: dict[str, float], vdd: float) -> None:
    for node in ("p", "n"):
        if values[f"{node}_before"] < PRECHARGED*vdd:
            raise DecisionError(f"{node.upper()} is at {values[f'{node}_before']:.3f} V with EN low, "
                                f"not precharged to {PRECHARGED:.0%} of VDD")
    if values["q_before"] > RAIL*vdd:
        raise DecisionError(f"Q is at {values['q_before']:.3f} V with EN low, not 0")


def decide(p_minus_n: float, vdd: float) -> int:
    """1 when P has fallen, 0 when N has; anything short of the split is undecided."""
    if p_minus_n <= -SPLIT*vdd:
        return 1
    if p_minus_n >= SPLIT*vdd:
        return 0
    raise DecisionError(f"P and N are {p_minus_n:+.3f} V apart {DECIDE*1e9:g} ns after EN rose, "
                        f"short of {SPLIT:.0%} of VDD either way; the sample is undecided")


def check_q(q: int, q_level: float, vdd: float) -> None:
    if abs(q_level - q*vdd) > RAIL*vdd:
        raise DecisionError(f"P and N give {q}, but Q is at {q_level:.3f} V {DECIDE*1e9:g} ns after EN rose")


def figures(values: dict[str, float], vdd: float) -> dict[str, float]:
    check_precharge(values, vdd)
    p_minus_n = values["p_decided"] - values["n_decided"]
    q = decide(p_minus_n, vdd)
    check_q(q, values["q_decided"], vdd)
    resolve = values["t_split"] - en_rises()
    if not 0 < resolve <= DECIDE:
        raise DecisionError(f"P and N split at {values['t_split']*1e9:.3f} ns, outside the "
                            f"{DECIDE*1e9:g} ns after EN rose at {en_rises()*1e9:.3f} ns")
    return {"q": q, "p_minus_n_v": p_minus_n, "t_resolve_ns": resolve*1e9}


def measure(header: str, cell: netlist.Subckt, vdd: float, cload: float, folder: Path) -> dict[str, float]:
    probe = probe_cell(cell)
    values = spice.run(spice.Job("sample", deck(header, probe, vdd, cload), EXPECTED), folder)
    return figures(values, vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"one Monte Carlo sample of {CELL}, as a signoff bench")
    parser.parse_args(argv)
    try:
        header, cell, vdd, folder, parameters = signoff_bench.inputs(CELL, ('cload',))
    except signoff_bench.BenchError as error:
        print(f"puf_mc: {error}", file=sys.stderr)
        return 1
    cload = parameters["cload"]
    if not cload > 0:
        print(f"puf_mc: SIGNOFF_CLOAD must be positive, not {cload:g}", file=sys.stderr)
        return 1
    try:
        values = measure(header, cell, vdd, cload, folder)
    except (spice.SpiceError, netlist.NetlistError, DecisionError) as error:
        print(f"puf_mc: {error}", file=sys.stderr)
        return 1
    print(f"q = {values['q']}")
    print(f"p_minus_n_v = {values['p_minus_n_v']:.4f}")
    print(f"t_resolve_ns = {values['t_resolve_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
