import argparse
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
from c4m.flexcell import factory as flexcell
from c4m.pdk import ihpsg13g2 as ihp
from pdkmaster.io.klayout import export2db
from pdkmaster.io.spice.spice_ import SpiceNetlistFactory

from zidra import template
from zidra.views import gds, lef
from zidra.views.layers import BOUNDARY

CHECKS = ("drc", "abutment")
# the five cells of the template trial; the key cell came later and is not re-tried
TRIED = ("zi_inv_1", "zi_tie", "zi_tap", "zi_fill_1", "zi_fill_2")
FLOP = "study_dff"
FLOP_ROW_MAX = 4.62
FLOP_PINS = {"i": "D", "clk": "CLK", "q": "Q", "vdd": "VDD", "vss": "VSS"}
FLOP_DIRECTIONS = {"D": "I", "CLK": "I", "Q": "O", "VDD": "B", "VSS": "B"}

CONFIG = """kind = "cells"
kit = "ihp-sg13g2"
[library]
cells = {cells}
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.cdl"
lef = ["build/lef/{lef}"]
tap = "zi_tap"
joined = ["VDD", "VSS"]
"""


class StudyFlop(template.ZiFrame, flexcell._DFF):
    """flexcell's flip-flop on the Zidra frame, its wells tied by zi_tap; a study cell only"""


def trial(row: float, vss: float, vdd: float, folder: Path, root: Path) -> dict:
    result = {"row_um": row, "vss_rail_um": vss, "vdd_rail_um": vdd, "nwell_edge_um": None}

    # run folder
    (folder/"build/gds").mkdir(parents=True, exist_ok=True)
    (folder/"build/lef").mkdir(exist_ok=True)
    (folder/"signoff").mkdir(exist_ok=True)
    shutil.copytree(root/"cells", folder/"cells", dirs_exist_ok=True)

    # library cells
    try:
        _, factory = template.new_library(row_height=row, vss_rail=vss, vdd_rail=vdd)
        result["nwell_edge_um"] = round(factory.canvas._well_edge_height, 3)
        for name in TRIED:
            layout = gds.export(name, factory)
            layout.write(str(folder/"build/gds"/f"{name}.gds"))
            if name == "zi_inv_1":
                inverter = device_widths(layout, layout.cell(name))
        text = lef.library(folder/"build/gds", folder/"cells", TRIED, row_height=row)
        (folder/"build/lef/zidra.lef").write_text(text)
    except Exception as error:
        result["generate"] = f"fails: {message(error)}"
        return result
    result["generate"] = "pass"
    figures = dict(zip(("inv_nmos_um", "inv_pmos_um"), inverter))
    result.update(sign_off(folder, "rails", TRIED, "zidra.lef", CHECKS))

    # flexcell flip-flop
    if row > FLOP_ROW_MAX:
        result["dff_drc"] = f"not tried above {FLOP_ROW_MAX} um"
        return result | figures
    try:
        nmos, pmos = write_flop(factory, folder, row)
    except Exception as error:
        result["dff_drc"] = f"fails: not generated: {message(error)}"
        return result | figures
    figures["dff_devices"] = {"nmos": len(nmos), "pmos": len(pmos)}
    figures["dff_nmos_min_um"] = min(nmos, default=None)
    figures["dff_pmos_min_um"] = min(pmos, default=None)
    result["dff_drc"] = sign_off(folder, "flop", ("zi_tap", FLOP), "flop.lef", ("drc",))["drc"]
    return result | figures


def write_flop(factory, folder: Path, row: float) -> tuple[list[float], list[float]]:
    """GDS, CDL and LEF of the study flip-flop; its device widths."""
    cell = factory.getcreate_cell(name=FLOP, cell_class=StudyFlop, drive=1)
    layout = export2db(
        cell, gds_layers=ihp.gds_layers, textgds_layers=ihp.textgds_layers,
        add_pin_label=True, merge=True,
    )
    top = layout.cell(FLOP)
    gds.rename_pins(layout, top, FLOP_PINS)
    box = cell.layout.boundary
    top.shapes(layout.layer(*BOUNDARY)).insert(db.DBox(box.left, box.bottom, box.right, box.top))
    layout.write(str(folder/"build/gds"/f"{FLOP}.gds"))

    # the schematic only gives the LEF writer its pin directions; no lvs is run
    netlist = SpiceNetlistFactory(params=ihp.pyspicefab.prims_params).export_circuit(cell.circuit)
    lines = [" ".join(FLOP_PINS.get(word, word) for word in line.split()) for line in netlist.splitlines()]
    pininfo = "*.PININFO " + " ".join(f"{pin}:{kind}" for pin, kind in FLOP_DIRECTIONS.items())
    (folder/"cells"/f"{FLOP}.cdl").write_text("\n".join([lines[0], pininfo, *lines[1:]]) + "\n")

    text = lef.library(folder/"build/gds", folder/"cells", ["zi_tap", FLOP], row_height=row)
    (folder/"build/lef/flop.lef").write_text(text)
    return device_widths(layout, top)


def sign_off(folder: Path, name: str, names, lef_name: str, checks) -> dict:
    (folder/"signoff"/f"{name}.toml").write_text(CONFIG.format(cells=json.dumps(list(names)), lef=lef_name))
    report = folder/"build/signoff"/name/"report.json"
    # a report left by an earlier run would be read if signoff fails to start
    report.unlink(missing_ok=True)
    try:
        run = subprocess.run(
            ["signoff", "run", f"signoff/{name}.toml", "--only", ",".join(checks)],
            cwd=folder, capture_output=True, text=True,
        )
        output = run.stdout + run.stderr
    except OSError as error:
        output = f"signoff cannot start: {error.strerror}"
    return summarise(report, output, checks, names)


def message(error: Exception) -> str:
    return str(error).strip() or type(error).__name__


def device_widths(layout: db.Layout, top: db.Cell) -> tuple[list[float], list[float]]:
    """NMOS and PMOS gate widths in um, as the kit's LVS derives the gates."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*ihp.gds_layers[name])))

    activ, poly, psd, nwell = region("Activ"), region("GatPoly"), region("pSD"), region("NWell")

    def widths(diffusion):
        sources = diffusion - poly
        sizes = []
        for gate in (diffusion & poly).each():
            # skip a gate whose source and drain join round a poly end, as where
            # GatPoly stops on a tap's Activ; it is no device and drc reports it
            if sources.interacting(db.Region(gate)).count() != 2:
                continue
            sides = db.Edges(gate) - diffusion.edges()
            sizes.append(round(sides.length()/2*layout.dbu, 3))
        return sorted(sizes)

    return widths(activ - psd - nwell), widths(activ & psd & nwell)


def summarise(report: Path, output: str = "", checks=CHECKS, names=TRIED) -> dict:
    """Verdicts of the named checks in one report; anything unread is a failure."""
    if not report.is_file():
        lines = [line.strip() for line in output.splitlines() if line.strip()]
        said = f": {lines[-1][:200]}" if lines else ""
        return {check: f"fails: signoff wrote no report{said}" for check in checks}
    try:
        data = json.loads(report.read_text())
    except (OSError, ValueError) as error:
        return {check: f"fails: report unreadable ({message(error)})" for check in checks}
    found = data.get("checks") if isinstance(data, dict) else None
    if not isinstance(found, dict):
        return {check: "fails: report unreadable (no checks)" for check in checks}

    result = {}
    for check in checks:
        entry = found.get(check)
        if not isinstance(entry, dict) or not isinstance(entry.get("items"), list):
            result[check] = "fails: missing from the report"
            continue
        items = entry["items"]
        status = entry.get("status")
        missing = [name for name in names if not any(belongs(item, name) for item in items)]
        if status not in ("pass", "fail"):
            result[check] = f"fails: {status}"
        elif status == "fail" and all(map(passed, items)):
            result[check] = "fails: failed with no failing item"
        elif check == "drc" and missing:
            result[check] = f"fails: no item for {', '.join(missing)}"
        else:
            result[check] = verdict(items)
    return result


def passed(item) -> bool:
    return isinstance(item, dict) and item.get("status") == "pass"


def belongs(item, cell: str) -> bool:
    name = str(item.get("name")) if isinstance(item, dict) else ""
    return name == cell or name.startswith(f"{cell}/")


def verdict(items: list) -> str:
    if not items:
        return "fails: no item in the report"
    failed = [item for item in items if not passed(item)]
    if not failed:
        return "pass"
    texts = [f"{item.get('name')}: {item.get('text', '')}"[:200] if isinstance(item, dict) else "unreadable item"
             for item in failed]
    return "fails: " + "; ".join(texts)


def geometry(text: str) -> tuple[float, float, float]:
    try:
        values = tuple(float(part) for part in text.split("/"))
    except ValueError:
        values = ()
    if len(values) != 3 or not all(math.isfinite(value) and value > 0 for value in values):
        raise argparse.ArgumentTypeError(f"'{text}' is not ROW/VSS/VDD, three positive widths in um")
    return values


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        description="try row heights and VSS and VDD rail widths in the kit's DRC and signoff's abutment")
    parser.add_argument("--runs", required=True, help="run folder, outside the repository")
    parser.add_argument("geometries", nargs="+", type=geometry, metavar="ROW/VSS/VDD")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[2]
    runs = Path(args.runs).resolve()
    if runs.is_relative_to(root):
        print("rail_width: the run folder must lie outside the repository", file=sys.stderr)
        return 1
    for row, vss, vdd in args.geometries:
        result = trial(row, vss, vdd, runs/f"rails_{row:g}_{vss:g}_{vdd:g}", root)
        print(json.dumps(result), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
