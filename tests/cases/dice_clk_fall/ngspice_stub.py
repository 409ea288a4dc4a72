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

# every case held at its stored levels unless STUB_SHARES moves a measure, in shares of VDD
shares = dict(item.split("=") for item in os.environ.get("STUB_SHARES", "").split(",") if item)
omitted = os.environ.get("STUB_OMIT", "")
for name in names:
    stored, node = re.fullmatch(r"q([01])_s\d+_(q_before|q|na|nb|nc|nd)(?:_\w+)?", name).groups()
    level = 1 - int(stored) if node in ("q_before", "nb", "nd") else int(stored)
    if name != omitted:
        print(f"zidra: {name} = {vdd*float(shares.get(name, level)):g}")
