import os
import re
import sys
from pathlib import Path

if "STUB_OUTPUT" in os.environ:
    print(Path(os.environ["STUB_OUTPUT"]).read_text(), end="")
    sys.exit(0)

deck = Path(sys.argv[-1]).read_text()
vdd = float(re.search(r"^vvdd vdd 0 (\S+)", deck, re.M).group(1))
names = re.findall(r'^echo "zidra: (\w+) = ', deck, re.M)

# every case captures cleanly unless STUB_SHARES moves a measure, in shares of VDD
captures = {("setup", "rise"): 1, ("setup", "fall"): 0, ("hold", "rise"): 0, ("hold", "fall"): 1}
shares = dict(item.split("=") for item in os.environ.get("STUB_SHARES", "").split(",") if item)
omitted = os.environ.get("STUB_OMIT", "")
for name in names:
    kind, edge, node = re.fullmatch(r"(setup|hold)_(rise|fall)_\d\d_(\w+)", name).groups()
    captured = captures[kind, edge]
    if node in ("x", "y"):
        level = 0
    elif node in ("before", "nb", "nd"):
        level = 1 - captured
    else:
        level = captured
    if name != omitted:
        print(f"zidra: {name} = {vdd*float(shares.get(name, level)):g}")
