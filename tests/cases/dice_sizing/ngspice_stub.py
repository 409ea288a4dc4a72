import os
import sys
from pathlib import Path

print(Path(os.environ["STUB_NGSPICE"]).read_text(), end="")
sys.exit(0)
