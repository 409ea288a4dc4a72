import types

import klayout.db as db
import pytest

from zidra import template
from zidra.cells import zi_puf_1 as puf
from zidra.views import lef

DBU = 0.001
TEXT = (8, 25)


@pytest.fixture(scope="module")
def drawn():
    layout = puf.layout()
    return layout, layout.cell("zi_puf_1")


def region(drawn, layer) -> db.Region:
    layout, top = drawn
    found = db.Region(top.shapes(layout.layer(*layer)))
    found.merge()
    return found


def microns(box: db.DBox) -> db.Region:
    return db.Region(box.to_itype(DBU))


def mirror() -> db.Trans:
    return db.Trans(db.Trans.M90, round(2*puf.CENTRE/DBU), 0)


# frame

def test_width_is_whole_sites_and_the_boundary_is_drawn(drawn):
    assert round(puf.WIDTH/template.SITE_WIDTH, 6).is_integer()
    assert region(drawn, puf.BOUNDARY).bbox() == db.DBox(0, 0, puf.WIDTH, template.ROW_HEIGHT).to_itype(DBU)


def test_pins_are_labelled_on_their_metal(drawn):
    layout, top = drawn
    pins = region(drawn, puf.METAL1_PIN)
    labels = {shape.text.string: shape.text for shape in top.shapes(layout.layer(*TEXT)).each()}
    assert sorted(labels) == ["EN", "Q", "VDD", "VSS"]
    for text in labels.values():
        assert any(polygon.inside(db.Point(text.x, text.y)) for polygon in pins.each())


def test_p_and_n_are_labelled_on_poly(drawn):
    layout, top = drawn
    poly = region(drawn, puf.GATPOLY)
    labels = {shape.text.string: shape.text for shape in top.shapes(layout.layer(*puf.GATPOLY)).each()
              if shape.is_text()}
    assert sorted(labels) == ["N", "P"]
    for text in labels.values():
        assert any(polygon.inside(db.Point(text.x, text.y)) for polygon in poly.each())


# symmetry

@pytest.mark.parametrize("layer", [puf.ACTIV, puf.PSD, puf.NWELL, puf.VIA1, puf.METAL2, puf.VIA2, puf.METAL3])
def test_layers_under_the_shield_are_mirror_images(drawn, layer):
    plate, _ = puf.shield()
    window = microns(plate)
    shapes = region(drawn, layer) & window
    assert (shapes ^ shapes.transformed(mirror())).is_empty()


@pytest.mark.parametrize("layer", [puf.GATPOLY, puf.CONT, puf.METAL1])
def test_only_the_crossing_breaks_the_mirror(drawn, layer):
    plate, _ = puf.shield()
    shapes = region(drawn, layer) & microns(plate)
    differs = shapes ^ shapes.transformed(mirror())

    reach = puf.CENTRE - puf.GATE_2
    margin = puf.CROSS_HEIGHT/2 + puf.M1_END
    crossing = db.DBox(puf.CENTRE - reach, puf.N_CROSS - margin, puf.CENTRE + reach, puf.P_CROSS + margin)
    allowed = microns(crossing)
    if layer == puf.METAL1:
        for box in puf.trims():
            allowed += microns(box) + microns(box).transformed(mirror())
    assert not differs.is_empty()
    assert (differs - allowed).is_empty()


def test_trims_are_small_and_inside_the_shield():
    plate, _ = puf.shield()
    for box in puf.trims():
        assert box.height() <= 0.2 and plate.contains(box.p1) and plate.contains(box.p2)


# shield

def test_shield_covers_the_pair_and_the_first_inverters(drawn):
    plate, slot = puf.shield()
    covered = microns(plate) - microns(slot)
    shield = region(drawn, puf.METAL2) & microns(plate)
    assert (covered - shield).is_empty()

    first = puf.CHAIN[-1]
    assert plate.left < first.left and plate.right > 2*puf.CENTRE - first.left
    crossing = db.DBox(puf.CENTRE - 1, puf.N_CROSS, puf.CENTRE + 1, puf.P_CROSS)
    assert (microns(crossing) - shield).is_empty()


def test_shield_is_grounded_on_the_vss_rail(drawn):
    plate, slot = puf.shield()
    rail = microns(db.DBox(0, 0, puf.WIDTH, puf.VSS_RAIL_TOP))
    shield = (region(drawn, puf.METAL2) & microns(plate)) - microns(slot)
    vias = region(drawn, puf.VIA1) & rail
    assert vias.count() >= 2
    assert (vias - shield).is_empty()


@pytest.mark.parametrize("rail", ["VDD", "VSS"])
def test_plates_across_a_shared_rail_keep_the_wide_metal2_space(drawn, rail):
    # a second cell in the next row, mirrored about the shared rail; no two Metal2 edges of the pair
    # lie closer than M2.e's 0.24 um over a run of more than 1.0 um, and the plates do face each
    # other within 0.25 um, so the check measures them
    metal2 = region(drawn, puf.METAL2)
    height = round(template.ROW_HEIGHT/DBU) if rail == "VDD" else 0
    pair = metal2 + metal2.transformed(db.Trans(db.Trans.M0, 0, 2*height))
    pair.merge()

    def close(space):
        return pair.space_check(round(space/DBU), False, db.Metrics.Euclidian, None, 1001)

    assert puf.WIDE_SPACE == 0.24
    assert close(puf.WIDE_SPACE).is_empty()
    assert close(0.25).count() == 1


def test_obstruction_covers_the_shield_and_leaves_the_pins_reachable(drawn):
    blocked = lef.declared_obstruction("zi_puf_1", DBU)
    plate, _ = puf.shield()
    pins = region(drawn, puf.METAL1_PIN) - microns(db.DBox(0, 0, puf.WIDTH, puf.VSS_RAIL_TOP)) \
        - microns(db.DBox(0, puf.VDD_RAIL_BOTTOM, puf.WIDTH, template.ROW_HEIGHT))
    assert sorted(blocked) == ["Metal2", "Metal3"]
    for metal in blocked.values():
        assert (microns(plate) - metal).is_empty()
        assert (pins & metal).is_empty()
    assert pins.count() == 2


def test_lef_refuses_an_obstruction_on_an_unknown_layer(monkeypatch):
    module = types.SimpleNamespace(obstruction=lambda: {"Metal9": [db.DBox(0, 0, 1, 1)]})
    monkeypatch.setattr(lef.cells, "module", lambda name: module)
    with pytest.raises(lef.LefError, match="obstruction on unknown layer"):
        lef.declared_obstruction("zi_puf_1", DBU)


def test_lef_declares_nothing_for_a_cell_without_obstruction():
    assert lef.declared_obstruction("zi_inv_1", DBU) == {}
    assert lef.declared_obstruction("nocell", DBU) == {}
