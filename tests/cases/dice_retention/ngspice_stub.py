import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
case = re.search(r"^\* \S+: (q[01]_d[01]),", deck, re.M).group(1)
vdd = float(re.search(r"^vvdd vdd 0 (\S+)", deck, re.M).group(1))
stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.M).group(1))
stored = int(case[1])

# ngspice's stop on a step it cannot shrink further, in the first run of a case or in every run
timestep = os.environ.get("STUB_TIMESTEP", "")
if timestep == "always" or (timestep == "first" and not Path.cwd().name.endswith("_retry")):
    print("doAnalyses: TRAN:  Timestep too small; time = 1.34241e-05, timestep = 3.7492e-21: trouble with node \"nb\"")
    sys.exit(1)

if "STUB_OUTPUT" in os.environ:
    print(Path(os.environ["STUB_OUTPUT"]).read_text(), end="")
    sys.exit(0)

# q, na, nb, nc and nd for a stored level
def row(time, level):
    values = [level, level, 1 - level, level, 1 - level]
    return f" {time:.8e} " + " ".join(f"{vdd*value:.8e}" for value in values)

losses = dict(item.split("=") for item in os.environ.get("STUB_LOSS", "").split(",") if item)
rows = [row(0.0, 1 - stored), row(3e-9, stored)]
if case in losses and float(losses[case]) < stop:
    lost = float(losses[case])
    rows += [row(lost - 1e-9, stored), row(lost + 1e-9, 1 - stored)]
    rows += [row(stop, 1 - stored)]
else:
    rows += [row(stop, stored)]

if "STUB_WAVE" in os.environ:
    text = Path(os.environ["STUB_WAVE"]).read_text()
else:
    text = " time v(q) v(na) v(nb) v(nc) v(nd)\n" + "\n".join(rows) + "\n"
Path("wave.txt").write_text(text)
print("zidra: q_end = 0")
