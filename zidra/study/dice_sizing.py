import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from zidra.char import dice_write, netlist, spice

ROOT = Path(__file__).resolve().parents[2]
FORMS = {
    "split": (ROOT/"cells"/"zi_dicetspc_1.cdl", "zi_dicetspc_1"),
    "paper": (Path(__file__).resolve().parent/"dice_paper.cdl", "zi_dicetspc_paper"),
}
WRITE_CORNERS = ("tt", "ss", "ff", "fs_3v0_m40", "fs_3v0_125", "sf_3v0_m40", "sf_3v0_125")
DELAY_CORNERS = ("tt", "ss")

# drawn widths in um
MIN_WIDTH = 0.76
FINGER_WIDTH = {"nmos": 1.32, "pmos": 1.135}

# sweep, as (fingers, finger width)
M7_SIZES = tuple((k, FINGER_WIDTH["pmos"]) for k in (2, 4, 6, 8))
EQUALISER_SIZES = tuple((k, FINGER_WIDTH["nmos"]) for k in (2, 4, 6))
COMPLETER_SIZES = ((1, MIN_WIDTH), (2, FINGER_WIDTH["nmos"]), (3, FINGER_WIDTH["nmos"]))
EQUALISER = ("M18a", "M18b")
COMPLETERS = ("M13", "M15")

# c-q transient
# the clock is a full-swing linear ramp whose 20 to 80 % time is CLK_SLEW, as the library's slew is read
CLK_SLEW = 80e-12
CLK_RAMP = CLK_SLEW/0.6
CLK_EDGE = 100e-12
CQ_STOP = 1.5e-9
CQ_STEP = 1e-12
LOAD = 10e-15
GLITCH = 0.1
SAMPLES = "samples.txt"

# second checks
LEVEL_TOLERANCE = 10e-3
DELAY_TOLERANCE = 1e-12

PORT_NETS = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "0"}


class StudyError(Exception):
    pass


def resize(cell: netlist.Subckt, name: str, kind: str, fingers: int, finger: float | None = None) -> netlist.Subckt:
    """The cell with one device redrawn as 'fingers' fingers, each of the largest single width unless 'finger' is given."""
    if kind not in FINGER_WIDTH:
        raise StudyError(f"{name}: '{kind}' is neither nmos nor pmos")
    finger = FINGER_WIDTH[kind] if finger is None else finger
    if fingers < 1 or int(fingers) != fingers:
        raise StudyError(f"{name}: {fingers} is not a whole number of fingers")
    if not MIN_WIDTH <= finger <= FINGER_WIDTH[kind]:
        raise StudyError(f"{name}: a {finger} um finger lies outside {MIN_WIDTH} to {FINGER_WIDTH[kind]} um")
    matches = [device for device in cell.devices if device.name.lower() == f"x{name}".lower()]
    if len(matches) != 1:
        raise StudyError(f"{cell.name} has no device {name}")
    device = matches[0]
    words = device.rest.split()
    if words[0] != f"sg13_hv_{kind}":
        raise StudyError(f"{name} is a {words[0]}, not sg13_hv_{kind}")
    if not any(word.startswith("w=") for word in words):
        raise StudyError(f"{name} gives no w=")

    width = round(fingers*finger, 4)
    words = [word for word in words if not word.startswith(("w=", "ng="))]
    words += [f"w={width:g}u", f"ng={fingers}"]
    edited = replace(device, rest=" ".join(words))
    return replace(cell, devices=tuple(edited if item is device else item for item in cell.devices))


def resize_all(cell: netlist.Subckt, names, kind: str, size: tuple[int, float]) -> netlist.Subckt:
    for name in names:
        cell = resize(cell, name, kind, *size)
    return cell


def least(margins: dict[str, dict[str, float]]) -> tuple[str, float]:
    """Corner of the least margin_v, and that margin."""
    if not margins:
        raise StudyError("no corner to pick the least margin from")
    corner = min(margins, key=lambda name: margins[name]["margin_v"])
    return corner, margins[corner]["margin_v"]


def instance(cell: netlist.Subckt) -> str:
    return f"xdut {' '.join(PORT_NETS.get(port, port) for port in cell.ports)} {cell.name}"


# write margins

def margin_jobs(prefix: str, header: str, cell: netlist.Subckt, vdd: float) -> list[spice.Job]:
    opened, probe = dice_write.cells(cell)
    jobs = [spice.Job(f"{prefix}_{write}", dice_write.write_deck(header, opened, vdd, write),
                      [f"nb_{write}", f"nd_{write}"]) for write in dice_write.WRITES]
    jobs.append(spice.Job(f"{prefix}_readers", dice_write.reader_deck(header, probe, vdd), ["vm_na", "vm_nc"]))
    return jobs


def margins_of(prefix: str, values: dict[str, dict[str, float]]) -> dict[str, float]:
    found = {}
    for part in (*dice_write.WRITES, "readers"):
        try:
            found |= values[f"{prefix}_{part}"]
        except KeyError:
            raise StudyError(f"no values from {prefix}_{part}") from None
    try:
        return found | dice_write.margins(found)
    except KeyError as error:
        raise StudyError(f"{prefix}: no value for {error.args[0]}") from None


# c-q delay

def cq_deck(header: str, cell: netlist.Subckt, vdd: float, edge: str) -> str:
    probe = netlist.expose(cell, ["na", "nb", "nc", "nd"], f"{cell.name}_cq")
    data = 1 if edge == "rise" else 0
    # the operating point holds the latch at the old value while D already has the new one
    old = vdd if data else 0.0
    ramp_end = CLK_EDGE + CLK_RAMP
    return f"""* {probe.name}: clock to Q, Q {edge}
{header}
{probe.text()}
vvdd vdd 0 {vdd}
vd d 0 {vdd*data}
vclk clk 0 pwl(0 0 {CLK_EDGE} 0 {ramp_end} {vdd})
cload q 0 {LOAD}
{instance(probe)}
.ic v(na)={vdd - old} v(nb)={old} v(nc)={vdd - old} v(nd)={old}
.tran {CQ_STEP} {CQ_STOP} 0 {CQ_STEP}
.control
set wr_singlescale
set wr_vecnames
run
meas tran tcq trig v(clk) val={vdd/2} rise=1 targ v(q) val={vdd/2} {edge}=1
echo "zidra: tcq = $&tcq"
wrdata {SAMPLES} v(clk) v(q)
.endc
.end
"""


def read_samples(path: Path) -> tuple[list[float], list[float], list[float]]:
    """Time, CLK and Q from a wrdata file with one time column and a header line."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["time", "v(clk)", "v(q)"]:
        raise StudyError(f"{path} does not begin with the columns time, v(clk), v(q)")
    columns = ([], [], [])
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != 3 or not all(map(math.isfinite, values)):
            raise StudyError(f"{path}:{number}: '{line.strip()[:60]}' is not three numbers")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise StudyError(f"{path} holds fewer than two samples")
    return columns


def crossing(times, values, level: float, after: float = -math.inf) -> tuple[float, str]:
    """First crossing of 'level' after 'after', linearly interpolated, and its direction."""
    for i in range(1, len(times)):
        if times[i] <= after:
            continue
        low, high = values[i - 1], values[i]
        if (low - level)*(high - level) < 0 or (high == level and low != level):
            time = times[i - 1] + (level - low)*(times[i] - times[i - 1])/(high - low)
            return time, "rise" if high > low else "fall"
    raise StudyError(f"no crossing of {level:.3f} V after {after*1e12:.1f} ps")


def reversal(values, edge: str) -> float:
    """Largest move of Q back toward the rail it leaves, from the furthest point it had reached."""
    sign = 1.0 if edge == "rise" else -1.0
    furthest = -math.inf
    worst = 0.0
    for value in values:
        furthest = max(furthest, sign*value)
        worst = max(worst, furthest - sign*value)
    return worst


def judge_capture(times, clk, q, vdd: float, edge: str) -> dict:
    start, direction = crossing(times, clk, vdd/2)
    if direction != "rise":
        raise StudyError("the clock's first mid-rail crossing falls")
    target = vdd if edge == "rise" else 0.0
    tcq_time, q_direction = crossing(times, q, vdd/2, after=start)
    back = reversal(q, edge)
    return {
        "tcq_samples_ps": round((tcq_time - start)*1e12, 3),
        "q_first_edge": q_direction,
        "q_end_v": round(q[-1], 4),
        "captured": q_direction == edge and abs(q[-1] - target) <= GLITCH*vdd,
        "q_reversal_v": round(back, 4),
        "glitch_free": back <= GLITCH*vdd,
    }


# second check of a static level

def level_deck(header: str, cell: netlist.Subckt, vdd: float) -> str:
    opened, _ = dice_write.cells(cell)
    forced = netlist.expose(opened, ["x", "y"], f"{cell.name}_forced")
    return f"""* {forced.name}: operating point of the write of 0 with x, y and CLK forced
{header}
{forced.text()}
vvdd vdd 0 {vdd}
vd d 0 0
vclk clk 0 {vdd}
vx x 0 {vdd}
vy y 0 0
vna na_held 0 {vdd}
vnc nc_held 0 {vdd}
{instance(forced)}
.control
op
let nb_op = v(nb)
let nd_op = v(nd)
echo "zidra: nb_op = $&nb_op"
echo "zidra: nd_op = $&nd_op"
.endc
.end
"""


# study

@dataclass(frozen=True)
class Variant:
    m7: tuple[int, float]
    equaliser: tuple[int, float]
    completers: tuple[int, float]

    @property
    def name(self) -> str:
        return f"m7x{self.m7[0]}_m18x{self.equaliser[0]}_m13x{self.completers[0]}"

    def apply(self, cell: netlist.Subckt) -> netlist.Subckt:
        cell = resize(cell, "M7", "pmos", *self.m7)
        cell = resize_all(cell, EQUALISER, "nmos", self.equaliser)
        return resize_all(cell, COMPLETERS, "nmos", self.completers)

    def describe(self) -> dict:
        found = {}
        for label, (fingers, finger) in (("m7", self.m7), ("m18_half", self.equaliser), ("m13_m15", self.completers)):
            found[f"{label}_fingers"] = fingers
            found[f"{label}_um"] = round(fingers*finger, 4)
        return found


def variants() -> list[Variant]:
    return [Variant(*sizes) for sizes in itertools.product(M7_SIZES, EQUALISER_SIZES, COMPLETER_SIZES)]


def study(run: str, folder: Path) -> tuple[list[dict], bool]:
    corners = spice.corners()
    missing = [name for name in WRITE_CORNERS if name not in corners]
    if missing:
        raise StudyError(f"no corner {', '.join(missing)} in {spice.LIMITS}")
    headers = {name: spice.header(corners[name], []) for name in WRITE_CORNERS}
    forms = {form: netlist.read(path, name) for form, (path, name) in FORMS.items()}

    # decks
    jobs = []
    for variant in variants():
        cell = variant.apply(forms["split"])
        for corner in WRITE_CORNERS:
            jobs += margin_jobs(f"sweep_{variant.name}_{corner}", headers[corner], cell, corners[corner].vdd)
    for form, cell in forms.items():
        for corner in WRITE_CORNERS:
            jobs += margin_jobs(f"{form}_{corner}", headers[corner], cell, corners[corner].vdd)
        for corner, edge in itertools.product(DELAY_CORNERS, ("rise", "fall")):
            deck = cq_deck(headers[corner], cell, corners[corner].vdd, edge)
            jobs.append(spice.Job(f"cq_{form}_{corner}_{edge}", deck, ["tcq"]))
    jobs.append(spice.Job("level_tt", level_deck(headers["tt"], forms["split"], corners["tt"].vdd), ["nb_op", "nd_op"]))

    values = spice.run_all(jobs, folder)
    lines = []

    # sizing sweep
    for variant in variants():
        found = {corner: margins_of(f"sweep_{variant.name}_{corner}", values) for corner in WRITE_CORNERS}
        corner, margin = least(found)
        worst = "w0" if found[corner]["margin_w0"] <= found[corner]["margin_w1"] else "w1"
        lines.append({
            "run": run, "result": "sweep", **variant.describe(),
            "least_margin_v": round(margin, 4), "least_corner": corner, "least_write": worst,
            "margin_w0_v": {name: round(found[name]["margin_w0"], 4) for name in WRITE_CORNERS},
            "margin_w1_v": {name: round(found[name]["margin_w1"], 4) for name in WRITE_CORNERS},
        })

    # chosen sizing, both forms
    for form in forms:
        for corner in WRITE_CORNERS:
            found = margins_of(f"{form}_{corner}", values)
            lines.append({"run": run, "result": "margin", "form": form, "corner": corner,
                          **{name: round(value, 4) for name, value in found.items()}})

    # c-q delay
    agree = True
    worst_delay = 0.0
    for form in forms:
        for corner, edge in itertools.product(DELAY_CORNERS, ("rise", "fall")):
            name = f"cq_{form}_{corner}_{edge}"
            times, clk, q = read_samples(folder/name/SAMPLES)
            judged = judge_capture(times, clk, q, corners[corner].vdd, edge)
            tcq = values[name]["tcq"]
            worst_delay = max(worst_delay, abs(tcq*1e12 - judged["tcq_samples_ps"]))
            lines.append({"run": run, "result": "cq", "form": form, "corner": corner, "q": edge,
                          "clk_ramp_ps": round(CLK_RAMP*1e12, 1), "clk_slew_20_80_ps": round(CLK_SLEW*1e12, 1),
                          "load_ff": round(LOAD*1e15, 3), "tcq_ps": round(tcq*1e12, 3), **judged})

    # second checks
    tt = margins_of("split_tt", values)
    level = values["level_tt"]
    difference = max(abs(level["nb_op"] - tt["nb_w0"]), abs(level["nd_op"] - tt["nd_w0"]))
    level_agrees = difference <= LEVEL_TOLERANCE
    lines.append({
        "run": run, "result": "check_level", "form": "split", "corner": "tt", "write": "w0",
        "nb_tran_v": round(tt["nb_w0"], 5), "nb_op_v": round(level["nb_op"], 5),
        "nd_tran_v": round(tt["nd_w0"], 5), "nd_op_v": round(level["nd_op"], 5),
        "difference_mv": round(difference*1e3, 3), "limit_mv": LEVEL_TOLERANCE*1e3, "agrees": level_agrees,
    })
    delay_agrees = worst_delay <= DELAY_TOLERANCE*1e12
    lines.append({
        "run": run, "result": "check_cq", "against": "wrdata samples of the same transients, interpolated in python",
        "cases": sum(1 for line in lines if line["result"] == "cq"),
        "worst_difference_ps": round(worst_delay, 4), "limit_ps": DELAY_TOLERANCE*1e12, "agrees": delay_agrees,
    })
    return lines, level_agrees and delay_agrees


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write margin and C-Q sizing study of zi_dicetspc_1 on its schematic")
    parser.add_argument("--run", required=True, help="run name, a folder under the runs folder that must not exist yet")
    parser.add_argument("--out", required=True, type=Path, help="JSON lines, one result a line")
    args = parser.parse_args(argv)
    try:
        folder = spice.runs_folder(args.run)
        if folder.exists():
            raise StudyError(f"run folder {folder} exists; give a fresh run name")
        lines, agreed = study(args.run, folder)
    except (StudyError, spice.SpiceError, netlist.NetlistError) as error:
        print(f"dice_sizing: {error}", file=sys.stderr)
        return 1
    args.out.write_text("".join(json.dumps(line) + "\n" for line in lines))
    print(f"dice_sizing: {len(lines)} results from {folder} in {args.out}")
    if not agreed:
        print("dice_sizing: a second check disagrees", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
