import argparse
import json
import shutil
import subprocess
import sys
from pathlib import Path

from zidra import cells, template
from zidra.views import gds, lef

CHECKS = ("drc", "abutment")

CONFIG = """kind = "cells"
kit = "ihp-sg13g2"
[library]
cells = {cells}
layout = "build/gds/{{cell}}.gds"
schematic = "cells/{{cell}}.cdl"
lef = ["build/lef/zidra.lef"]
tap = "zi_tap"
joined = ["VDD", "VSS"]
"""


def trial(width: float, folder: Path, root: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    (folder/"build/gds").mkdir(parents=True, exist_ok=True)
    (folder/"signoff").mkdir(exist_ok=True)
    shutil.copytree(root/"cells", folder/"cells", dirs_exist_ok=True)

    _, factory = template.new_library(rail_width=width)
    result = {"rail_um": width}
    try:
        for name in cells.CELLS:
            gds.export(name, factory).write(str(folder/"build/gds"/f"{name}.gds"))
        (folder/"build/lef").mkdir(exist_ok=True)
        (folder/"build/lef/zidra.lef").write_text(
            lef.library(folder/"build/gds", folder/"cells", cells.CELLS))
    except Exception as error:
        # a generator that cannot place the cell at this width is a result of the trial
        result["generate"] = f"fails: {error}"
        return result
    result["generate"] = "pass"

    (folder/"signoff/rails.toml").write_text(CONFIG.format(cells=json.dumps(list(cells.CELLS))))
    run = subprocess.run(
        ["signoff", "run", "signoff/rails.toml", "--only", "drc,abutment"],
        cwd=folder, capture_output=True, text=True,
    )
    result.update(summarise(folder/"build/signoff/rails/report.json", run.stdout + run.stderr))
    return result


def summarise(report: Path, output: str = "") -> dict:
    """drc and abutment verdicts of one trial; anything unread is a failure."""
    if not report.is_file():
        return {name: f"fails: no report ({output.strip()[-200:]})" for name in CHECKS}
    try:
        checks = json.loads(report.read_text())["checks"]
    except (ValueError, KeyError, TypeError) as error:
        return {name: f"fails: report unreadable ({error})" for name in CHECKS}

    result = {}
    for name in CHECKS:
        check = checks.get(name)
        if not isinstance(check, dict) or "items" not in check:
            result[name] = "fails: missing from the report"
            continue
        failed = [item for item in check["items"] if item.get("status") != "pass"]
        if check.get("status") == "pass" and not failed:
            result[name] = "pass"
        else:
            texts = [f"{item.get('name')}: {item.get('text', '')}"[:200] for item in failed]
            result[name] = "fails: " + ("; ".join(texts) or str(check.get("status")))
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="try Metal1 rail widths in the kit's DRC and signoff's abutment")
    parser.add_argument("--runs", required=True, help="run folder, outside the repository")
    parser.add_argument("widths", nargs="+", type=float)
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[2]
    runs = Path(args.runs).resolve()
    if runs.is_relative_to(root):
        print("rail_width: the run folder must lie outside the repository", file=sys.stderr)
        return 1
    for width in args.widths:
        result = trial(width, runs/f"rail_{width:.2f}", root)
        print(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
