import os
import sys
from pathlib import Path

text = Path(os.environ["STUB_NGSPICE"]).read_text()
if "-b" in sys.argv:
    print(text, end="")
    sys.exit(0)
if not text:
    sys.exit(1)
for line in sys.stdin:
    if line.startswith('echo "zidra: done'):
        print(text, end="")
        print(line.strip()[6:-1], flush=True)
    elif line.strip() == "quit":
        break
