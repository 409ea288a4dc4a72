import os
import stat
import sys
from pathlib import Path


def put_stub_on_path(tmp_path: Path, monkeypatch, tool: str, script: Path) -> None:
    """The Python script as an executable named after the tool, first on PATH."""
    folder = tmp_path/"bin"
    folder.mkdir(exist_ok=True)
    stub = folder/tool
    stub.write_text(f"#!{sys.executable}\n" + script.read_text())
    stub.chmod(stub.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def signoff_bench_env(monkeypatch, tmp_path: Path, corner: str, netlist_path: Path, **parameters: str) -> None:
    """The environment that signoff gives a command bench, for one corner."""
    from zidra.char import spice

    header = tmp_path/"header.spice"
    header.write_text(spice.header(spice.corners()[corner], []))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(spice.corners()[corner].vdd))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path/"run"))
    for name, value in parameters.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)
