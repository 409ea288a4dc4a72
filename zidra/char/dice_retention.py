import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from zidra.char import netlist, signoff_bench, spice

CELL = "zi_dicetspc_1"
PORTS = ("D", "CLK", "Q", "VDD", "VSS")
NODES = ("q", "na", "nb", "nc", "nd")

EDGE = 2e-9
RAMP = 100e-12
HOLD = 5e-9
SETTLE = 20e-9
CAPTURED = 0.1
CEILING = 1000e-6

# the coarse run only finds the loss; the fine run measures it with the step tied to the held time.
# the held time reads 4 % short with the step at 1 % of it and 0.6 % short at 0.1 %
COARSE_POINTS = 1000
FINE_POINTS = 8000
FINE_SPAN = 2
FINE_TRIES = 3
RETRY_POINTS = 1.01

# stored value and D after the edge; D may change once CLK is high, and either level can be the worse
CASES = {f"q{stored}_d{data}": (stored, data) for stored in (0, 1) for data in (0, 1)}


class RetentionError(Exception):
    pass


def probe_cell(cell: netlist.Subckt, nodes: tuple[str, ...] = ("na", "nb", "nc", "nd")) -> netlist.Subckt:
    if cell.ports != PORTS:
        raise netlist.NetlistError(f"{cell.name} has ports {' '.join(cell.ports)}, not {' '.join(PORTS)}")
    return netlist.expose(cell, list(nodes), f"{cell.name}_probe")


def levels(stored: int) -> dict[str, int]:
    """Logic level of each observed node with the value stored; stored 1 is na, nb, nc, nd = 1, 0, 1, 0."""
    return {"q": stored, "na": stored, "nb": 1 - stored, "nc": stored, "nd": 1 - stored}


def deck(header: str, probe: netlist.Subckt, vdd: float, case: str, stop: float, points: int) -> str:
    stored, data = CASES[case]
    start = " ".join(f"v({node})={vdd*level}" for node, level in levels(1 - stored).items())
    # gear, because the trapezoidal rule rings on the held nodes once the step is long
    return f"""* {probe.name}: {case}, {stored} captured, then CLK parked high with D at {data}
{header}
{probe.text()}
.option method=gear
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {EDGE} 0 {EDGE+RAMP} {vdd})
vd d 0 pwl(0 {vdd*stored} {EDGE+HOLD} {vdd*stored} {EDGE+HOLD+RAMP} {vdd*data})
xdut d clk q vdd 0 na nb nc nd {probe.name}
.ic {start}
.tran 10p {stop:.6g} 0 {stop/points:.6g}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt {' '.join(f'v({node})' for node in NODES)}
let q_end = v(q)[length(v(q)) - 1]
echo "zidra: q_end = $&q_end"
.endc
.end
"""


def read_wave(path: Path, stop: float) -> dict[str, list[float]]:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise spice.SpiceError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise spice.SpiceError(f"{path} is empty")
    names = lines[0].split()
    wanted = ["time"] + [f"v({node})" for node in NODES]
    if names != wanted:
        raise spice.SpiceError(f"{path} has columns {' '.join(names)}, not {' '.join(wanted)}")

    columns = {name: [] for name in ["time", *NODES]}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != len(wanted):
            raise spice.SpiceError(f"{path}:{number}: '{line.strip()[:60]}' is not a row of {len(wanted)} numbers")
        for name, value in zip(columns, row):
            columns[name].append(value)

    time = columns["time"]
    if len(time) < 2:
        raise spice.SpiceError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise spice.SpiceError(f"{path}: time does not rise steadily")
    if time[-1] < stop*(1 - 1e-6):
        raise spice.SpiceError(f"{path} ends at {time[-1]:.6g} s, short of {stop:.6g} s")
    return columns


def level_at(wave: dict[str, list[float]], node: str, at: float) -> float:
    time = wave["time"]
    for i in range(1, len(time)):
        if time[i] >= at:
            share = (at - time[i - 1])/(time[i] - time[i - 1])
            return wave[node][i - 1] + share*(wave[node][i] - wave[node][i - 1])
    raise RetentionError(f"the waveform ends before {at:.6g} s")


def check_capture(wave: dict[str, list[float]], case: str, vdd: float) -> None:
    stored, _ = CASES[case]
    at = EDGE + SETTLE
    for node, level in levels(stored).items():
        value = level_at(wave, node, at)
        if abs(value - vdd*level) > CAPTURED*vdd:
            raise RetentionError(f"{case}: {stored} was not captured; {node} is at {value:.3f} V "
                                 f"{SETTLE*1e9:.0f} ns after the edge")


def lost_at(wave: dict[str, list[float]], case: str, vdd: float) -> float | None:
    """First time after the capture that Q or a latch node crosses VDD/2 away from its stored level."""
    stored, _ = CASES[case]
    middle = vdd/2
    time = wave["time"]
    first = next(i for i, t in enumerate(time) if t >= EDGE + SETTLE)
    lost = None
    for node, level in levels(stored).items():
        values = wave[node]
        for i in range(max(first, 1), len(time)):
            if (values[i] < middle) if level else (values[i] > middle):
                share = (middle - values[i - 1])/(values[i] - values[i - 1])
                crossed = time[i - 1] + share*(time[i] - time[i - 1])
                lost = crossed if lost is None else min(lost, crossed)
                break
    return lost


def summary(held: dict[str, float]) -> dict[str, float]:
    """Per case, per stored value and the least, in us."""
    values = {f"held_us_{case}": held[case]*1e6 for case in CASES}
    for stored in (0, 1):
        values[f"held_us_q{stored}"] = min(held[f"q{stored}_d{data}"] for data in (0, 1))*1e6
    values["held_us"] = min(values["held_us_q0"], values["held_us_q1"])
    return values


def notes(held: dict[str, float]) -> list[str]:
    return [f"note: {case} held to the ceiling of {CEILING*1e6:g} us, which is reported in its place"
            for case in CASES if held[case] >= CEILING]


def run_case(header: str, probe: netlist.Subckt, vdd: float, folder: Path, case: str, stop: float,
             points: int) -> Path:
    """The case's run folder. ngspice can stop with 'timestep too small' at the moment the latch
    flips for one particular step, so such a run is repeated once with a step 1 % shorter."""
    def job(count: int) -> spice.Job:
        return spice.Job(case, deck(header, probe, vdd, case, stop, count), ["q_end"])

    try:
        spice.run(job(points), folder/case)
        return folder/case
    except spice.SpiceError:
        output = folder/case/f"{case}.out"
        if not output.is_file() or "timestep too small" not in output.read_text().lower():
            raise
    retry = folder/f"{case}_retry"
    spice.run(job(round(points*RETRY_POINTS)), retry)
    return retry


def simulate(header: str, probe: netlist.Subckt, vdd: float, folder: Path,
             stops: dict[str, float], points: int) -> dict[str, float | None]:
    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = {case: pool.submit(run_case, header, probe, vdd, folder, case, stop, points)
                   for case, stop in stops.items()}
        folders = {case: future.result() for case, future in futures.items()}
    lost = {}
    for case, stop in stops.items():
        wave = read_wave(folders[case]/"wave.txt", stop)
        check_capture(wave, case, vdd)
        lost[case] = lost_at(wave, case, vdd)
    return lost


def measure(header: str, cell: netlist.Subckt, vdd: float, folder: Path) -> dict[str, float]:
    """Held time of each case in s, at most the ceiling."""
    probe = probe_cell(cell)
    coarse = simulate(header, probe, vdd, folder/"coarse", {case: CEILING for case in CASES}, COARSE_POINTS)
    held = {case: CEILING for case, lost in coarse.items() if lost is None}
    stops = {case: FINE_SPAN*lost for case, lost in coarse.items() if lost is not None}

    # the coarse run reads up to 40 % short when the held time is only a few of its steps,
    # so a fine run that holds to its end is repeated over twice the span
    for attempt in range(1, FINE_TRIES + 1):
        if not stops:
            break
        stops = {case: float(f"{stop:.6g}") for case, stop in stops.items()}
        fine = simulate(header, probe, vdd, folder/f"fine{attempt}", stops, FINE_POINTS)
        held |= {case: min(lost, CEILING) for case, lost in fine.items() if lost is not None}
        stops = {case: 2*stop for case, stop in stops.items() if fine[case] is None}
    if stops:
        case = next(iter(stops))
        raise RetentionError(f"{case}: the coarse run lost the value at {coarse[case]*1e6:.3f} us, "
                             f"the fine runs held it to {stops[case]/2*1e6:.3f} us")
    return {case: held[case] for case in CASES}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=f"retention of {CELL} with CLK parked high, as a signoff bench")
    parser.parse_args(argv)
    try:
        header, cell, vdd, folder, _ = signoff_bench.inputs(CELL)
    except signoff_bench.BenchError as error:
        print(f"dice_retention: {error}", file=sys.stderr)
        return 1
    try:
        held = measure(header, cell, vdd, folder)
    except (spice.SpiceError, netlist.NetlistError, RetentionError) as error:
        print(f"dice_retention: {error}", file=sys.stderr)
        return 1
    for line in notes(held):
        print(line)
    for name, value in summary(held).items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
