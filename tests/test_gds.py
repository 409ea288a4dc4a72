import klayout.db as db
import pytest

from zidra import template
from zidra.views import gds

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
BOUNDARY = (189, 4)

BAR_BOTTOM = 1440
BAR_TOP = 4020


def labelled(labels: dict[str, db.Box], width: int = 1440) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("zi_probe")
    top.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, round(template.ROW_HEIGHT/layout.dbu)))
    for name, box in labels.items():
        top.shapes(layout.layer(*METAL1)).insert(box)
        top.shapes(layout.layer(*METAL1_PIN)).insert(box)
        top.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(name, box.center().x, box.center().y))
    return layout, top


def bar(left: int, right: int) -> db.Box:
    return db.Box(left, BAR_BOTTOM, right, BAR_TOP)


def snapped(pin: db.Box, neighbour: db.Box | None = None) -> db.Region:
    layout, top = labelled({"A": pin})
    if neighbour is not None:
        top.shapes(layout.layer(*METAL1)).insert(neighbour)
    gds.snap_pins(layout, top)
    return gds.pin_shapes(layout, top)["A"]


# pin names

def test_rename_pins_maps_generator_nets_to_pin_names():
    layout, top = labelled({"i": bar(135, 360), "nq": bar(980, 1305)})
    gds.rename_pins(layout, top, {"i": "A", "nq": "Y"})

    assert sorted(gds.pin_shapes(layout, top)) == ["A", "Y"]


def test_rename_pins_refuses_a_label_missing_from_the_map():
    layout, top = labelled({"i": bar(135, 360), "nq": bar(980, 1305)})
    with pytest.raises(gds.LayoutError, match="'nq' has no pin name"):
        gds.rename_pins(layout, top, {"i": "A"})


def test_rename_pins_refuses_a_mapped_net_without_a_label():
    layout, top = labelled({"i": bar(135, 360)})
    with pytest.raises(gds.LayoutError, match="no label for generator net.* vdd"):
        gds.rename_pins(layout, top, {"i": "A", "vdd": "VDD"})


# track snapping

@pytest.mark.parametrize("pin, chosen, other", [
    (bar(410, 510), 240, 720),
    (bar(450, 550), 720, 240),
], ids=["left-nearer", "right-nearer"])
def test_snap_pins_widens_a_bar_to_the_nearest_track(pin, chosen, other):
    grown = snapped(pin)

    assert gds.landing_fits(grown, chosen, 0.001)
    assert not gds.landing_fits(grown, other, 0.001)


@pytest.mark.parametrize("gap, chosen, other", [
    (0, 720, 1200),
    (5, 1200, 720),
], ids=["at-space", "one-step-inside-space"])
def test_snap_pins_passes_over_a_track_too_close_to_other_metal1(gap, chosen, other):
    space = round(template.M1_SPACE/0.001)
    landing_left = 720 - round((template.VIA1_SIZE/2 + template.VIA1_M1_ENCLOSURE)/0.001)
    neighbour = bar(200, landing_left - space + gap)

    grown = snapped(bar(890, 990), neighbour)
    assert gds.landing_fits(grown, chosen, 0.001)
    assert not gds.landing_fits(grown, other, 0.001)


def test_snap_pins_leaves_a_bar_already_on_a_track():
    assert (snapped(bar(135, 360)) ^ db.Region(bar(135, 360))).is_empty()


# command line

def test_main_refuses_an_unknown_cell(tmp_path, capsys):
    assert gds.main(["--out", str(tmp_path), "zi_nand9"]) == 1
    assert capsys.readouterr().err.startswith("gds: ")
    assert not list(tmp_path.iterdir())
