import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from zidra.measure import spacing

ROOT = Path(__file__).resolve().parents[1]
CELL = spacing.CELL

NETLIST = f"""* {CELL}, reduced to its latch nodes
.subckt {CELL} D CLK Q VDD VSS
XM1 nb na VDD VDD sg13_hv_pmos w=0.76u l=0.45u
XM2 na nd VSS VSS sg13_hv_nmos w=0.76u l=0.45u
XM3 nc nb VDD VDD sg13_hv_pmos w=0.76u l=0.45u
XM4 nd nc VSS VSS sg13_hv_nmos w=0.76u l=0.45u
XM5 nb CLK ne VSS sg13_hv_nmos w=0.76u l=0.45u
XM6 ne CLK nd VSS sg13_hv_nmos w=0.76u l=0.45u
.ends {CELL}
"""


class Drawing:
    def __init__(self, cell=CELL, parent=None):
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
        else:
            self.layout = parent.layout
        self.top = self.layout.create_cell(cell)

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def label(self, name, x, y, layer=(8, 25)):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(name, db.Trans(x, y)))

    def contact(self, x, y):
        self.box(spacing.CONT, x - 80, y - 80, x + 80, y + 80)
        self.box(spacing.METAL1, x - 130, y - 130, x + 130, y + 130)

    def via(self, x, y):
        self.box(spacing.VIA1, x - 95, y - 95, x + 95, y + 95)
        self.box(spacing.METAL2, x - 150, y - 150, x + 150, y + 150)

    def junction(self, name, left, bottom, right, top):
        """Activ box contacted at its centre, its Metal1 labelled with the net."""
        x, y = (left + right)//2, (bottom + top)//2
        self.box(spacing.ACTIV, left, bottom, right, top)
        self.contact(x, y)
        if name:
            self.label(name, x, y)
        return x, y

    def write(self, path):
        self.layout.write(str(path))
        return path


def latch(drawing, skip=()):
    """Five junctions of 1 um square at known places."""
    places = {
        "na": (0, 0, 1000, 1000),
        "nc": (5000, 0, 6000, 1000),
        "nb": (0, 10000, 1000, 11000),
        "nd": (4000, 15000, 5000, 16000),
        "ne": (10000, 10000, 11000, 11000),
    }
    for name, box in places.items():
        if name not in skip:
            drawing.junction(name, *box)
    return drawing


@pytest.fixture
def netlist_file(tmp_path):
    path = tmp_path/f"{CELL}.spice"
    path.write_text(NETLIST)
    return path


def measured(drawing, tmp_path):
    return spacing.measure(drawing.write(tmp_path/f"{CELL}.gds"))


def fails(drawing, tmp_path, words):
    with pytest.raises(spacing.SpacingError, match=words):
        measured(drawing, tmp_path)


def test_drawn_spacing(tmp_path):
    values = measured(latch(Drawing()), tmp_path)
    assert values["spacing_ac_um"] == pytest.approx(4.0, abs=1e-9)
    assert values["spacing_bd_um"] == pytest.approx(5.0, abs=1e-9)
    assert values["spacing_ne_nb_um"] == pytest.approx(9.0, abs=1e-9)
    assert values["spacing_ne_nd_um"] == pytest.approx(math.hypot(5.0, 4.0), abs=1e-9)


def test_one_dbu(tmp_path):
    drawing = latch(Drawing(), skip=("nc",))
    drawing.junction("nc", 1001, -1000, 2001, 2000)
    assert measured(drawing, tmp_path)["spacing_ac_um"] == pytest.approx(0.001, abs=1e-9)


@pytest.mark.parametrize("near, far, expected", [
    ((3000, 0, 4000, 1000), (9000, 0, 10000, 1000), 1.0),
    ((0, 0, 1000, 1000), (8000, 0, 9000, 1000), 2.0),
])
def test_least_of_two(tmp_path, near, far, expected):
    drawing = latch(Drawing(), skip=("na",))
    centres = [drawing.junction(name, *box) for name, box in (("na", near), (None, far))]

    # metal2 strap over nc joins both na junctions
    for x, y in centres:
        drawing.via(x, y)
    drawing.box(spacing.METAL2, centres[0][0], 350, centres[1][0], 650)
    assert measured(drawing, tmp_path)["spacing_ac_um"] == pytest.approx(expected, abs=1e-9)


def test_through_metal2(tmp_path):
    drawing = latch(Drawing(), skip=("nd",))
    x, y = drawing.junction(None, 4000, 15000, 5000, 16000)
    drawing.via(x, y)
    drawing.box(spacing.METAL2, x - 150, y, x + 3000, y + 300)
    drawing.label("nd", x + 2800, y + 150, (10, 25))
    assert measured(drawing, tmp_path)["spacing_bd_um"] == pytest.approx(5.0, abs=1e-9)


def test_through_metal3(tmp_path):
    drawing = latch(Drawing(), skip=("ne",))
    x, y = drawing.junction(None, 10000, 10000, 11000, 11000)
    drawing.via(x, y)
    drawing.box(spacing.VIA2, x - 95, y - 95, x + 95, y + 95)
    drawing.box(spacing.METAL3, x - 150, y - 150, x + 2000, y + 150)
    drawing.label("ne", x + 1800, y, (30, 25))
    assert measured(drawing, tmp_path)["spacing_ne_nb_um"] == pytest.approx(9.0, abs=1e-9)


def test_subcell(tmp_path):
    drawing = latch(Drawing(), skip=("nd",))
    part = Drawing("zi_part", drawing)
    part.junction("nd", -500, -500, 500, 500)
    drawing.top.insert(db.CellInstArray(part.top.cell_index(), db.Trans(db.Trans.R90, 4500, 15500)))
    assert measured(drawing, tmp_path)["spacing_bd_um"] == pytest.approx(5.0, abs=1e-9)


def test_gate_between(tmp_path):
    drawing = latch(Drawing(), skip=("na", "nc"))
    drawing.box(spacing.ACTIV, 0, 0, 2450, 1000)
    drawing.box(spacing.GATPOLY, 1000, -300, 1450, 1300)
    drawing.contact(500, 500)
    drawing.label("na", 500, 500)
    drawing.contact(1950, 500)
    drawing.label("nc", 1950, 500)
    assert measured(drawing, tmp_path)["spacing_ac_um"] == pytest.approx(0.45, abs=1e-9)


def test_shared_diffusion(tmp_path):
    drawing = latch(Drawing(), skip=("na", "nc"))
    drawing.box(spacing.ACTIV, 0, 0, 2450, 1000)
    drawing.contact(500, 500)
    drawing.label("na", 500, 500)
    drawing.contact(1950, 500)
    drawing.label("nc", 1950, 500)
    fails(drawing, tmp_path, "na is shorted to nc")


def test_missing_label(tmp_path):
    drawing = latch(Drawing(), skip=("ne",))
    drawing.junction(None, 10000, 10000, 11000, 11000)
    fails(drawing, tmp_path, "no label ne")


def test_label_off_shape(tmp_path):
    drawing = latch(Drawing())
    drawing.label("nc", 20000, 20000)
    fails(drawing, tmp_path, "label nc at .* is on no 8/0 shape")


def test_metal_only_net(tmp_path):
    drawing = latch(Drawing(), skip=("ne",))
    drawing.box(spacing.METAL1, 10000, 10000, 11000, 11000)
    drawing.label("ne", 10500, 10500)
    fails(drawing, tmp_path, "ne reaches no diffusion")


def test_gate_only_net(tmp_path):
    drawing = latch(Drawing(), skip=("ne",))
    drawing.box(spacing.ACTIV, 10000, 10000, 12000, 11000)
    drawing.box(spacing.GATPOLY, 10800, 9000, 11250, 12000)
    drawing.contact(11025, 9300)
    drawing.label("ne", 11025, 9300)
    fails(drawing, tmp_path, "ne reaches no diffusion")


def test_missing_gds(tmp_path):
    with pytest.raises(spacing.SpacingError, match="no layout"):
        spacing.measure(tmp_path/"absent.gds")


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_gds(tmp_path, garble):
    path = latch(Drawing()).write(tmp_path/"whole.gds")
    data = path.read_bytes()
    broken = tmp_path/"broken.gds"
    broken.write_bytes(b"not a layout\n"*20 if garble == "text" else data[:len(data)//2])
    with pytest.raises(spacing.SpacingError, match="cannot read"):
        spacing.measure(broken)


def test_missing_cell(tmp_path):
    path = latch(Drawing(cell="zi_other")).write(tmp_path/"other.gds")
    with pytest.raises(spacing.SpacingError, match=f"has no cell {CELL}"):
        spacing.measure(path)


def test_cli(tmp_path, netlist_file, capsys):
    path = latch(Drawing()).write(tmp_path/"latch.gds")
    assert spacing.main(["--gds", str(path), "--netlist", str(netlist_file)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "spacing_ac_um = 4.0000",
        "spacing_bd_um = 5.0000",
        "spacing_ne_nb_um = 9.0000",
        "spacing_ne_nd_um = 6.4031",
    ]


def test_cli_failure(tmp_path, netlist_file, capsys):
    path = latch(Drawing(), skip=("nb",)).write(tmp_path/"latch.gds")
    assert spacing.main(["--gds", str(path), "--netlist", str(netlist_file)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no label nb" in captured.err


def test_netlist_without_net(tmp_path, capsys):
    path = latch(Drawing()).write(tmp_path/"latch.gds")
    netlist_file = tmp_path/"short.spice"
    netlist_file.write_text(NETLIST.replace(" ne ", " nx "))
    assert spacing.main(["--gds", str(path), "--netlist", str(netlist_file)]) == 1
    assert "has no net ne" in capsys.readouterr().err


def test_netlist_missing(tmp_path, capsys):
    path = latch(Drawing()).write(tmp_path/"latch.gds")
    assert spacing.main(["--gds", str(path), "--netlist", str(tmp_path/"absent.spice")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_no_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    path = latch(Drawing()).write(tmp_path/"latch.gds")
    assert spacing.main(["--gds", str(path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_bench(tmp_path, netlist_file):
    (tmp_path/"build"/"gds").mkdir(parents=True)
    latch(Drawing()).write(tmp_path/"build"/"gds"/f"{CELL}.gds")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist_file), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "zidra.measure.spacing"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "spacing_bd_um = 5.0000" in result.stdout.splitlines()


def test_bench_without_layout(tmp_path, netlist_file):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist_file), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "zidra.measure.spacing"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no layout build/gds" in result.stderr
