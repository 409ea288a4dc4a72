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
