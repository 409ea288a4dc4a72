import json
import os
import sys
import tomllib
from pathlib import Path

config_path = Path(sys.argv[2])
mode = os.environ.get("STUB_SIGNOFF", "report")

if mode == "none":
    print("SIGNOFF ERROR: the stub wrote no report")
    sys.exit(2)
if mode == "crash":
    raise RuntimeError("the stub crashed")

config = tomllib.loads(config_path.read_text())
library = config["library"]
entries = {name: {} for name in library["cells"]}
for entry in config.get("cell", []):
    entries.setdefault(entry["name"], {}).update(entry)

items = []
for name, entry in entries.items():
    layout = Path(entry.get("layout", library["layout"]).replace("{cell}", name))
    if layout.is_absolute() or not layout.is_file():
        items.append({"name": name, "status": "error", "text": f"no layout at {layout}"})
    else:
        items.append({"name": name, "status": "pass", "text": "no violation"})
drc = "pass" if all(item["status"] == "pass" for item in items) else "fail"

report = {"checks": {
    "drc": {"status": drc, "items": items},
    "abutment": {"status": "pass", "items": [{"name": "rows_4.62um", "status": "pass", "text": ""}]},
}}
folder = Path("build/signoff")/config_path.stem
folder.mkdir(parents=True, exist_ok=True)
(folder/"report.json").write_text(json.dumps(report))
print("SIGNOFF PARTIAL")
