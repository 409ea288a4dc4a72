from pathlib import Path

import klayout.db as db
import pytest

from zidra import cells
from zidra.views import gds

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def generated(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("gds")
    assert gds.main(["--out", str(folder)]) == 0
    return folder


@pytest.fixture(scope="session")
def layouts(generated) -> dict[str, tuple[db.Layout, db.Cell]]:
    found = {}
    for name in cells.CELLS:
        layout = db.Layout()
        layout.read(str(generated/f"{name}.gds"))
        assert layout.has_cell(name), f"{name}.gds has no cell {name}"
        found[name] = (layout, layout.cell(name))
    return found


@pytest.fixture(scope="session")
def schematics() -> Path:
    return ROOT/"cells"
