import os
from pathlib import Path

from zidra.char import netlist


class BenchError(Exception):
    pass


def inputs(cell_name: str, extra: tuple[str, ...] = ()) -> tuple[str, netlist.Subckt, float, Path, dict[str, float]]:
    """The header, cell, supply, run folder and named parameters that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cell = netlist.read(Path(os.environ["SIGNOFF_NETLIST"]), cell_name)
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        parameters = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in extra}
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run it as a signoff bench") from None
    except (OSError, ValueError, netlist.NetlistError) as error:
        raise BenchError(str(error)) from None
    return header, cell, vdd, folder, parameters
