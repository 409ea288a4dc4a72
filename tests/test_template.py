from pathlib import Path

import klayout.db as db
import pytest

from zidra import cells, template
from zidra.views import gds

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
PSD_I1 = 0.40
BOUNDARY = (189, 4)
RAILS = ("VDD", "VSS")
LOGIC = ("zi_inv_1", "zi_tie")

ROOT = Path(__file__).resolve().parents[1]
DBU = 0.001
STEP = round(0.005/DBU)


def region(layout, top, layer) -> db.Region:
    found = db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    found.merge()
    return found


def boundary(layout, top) -> db.Box:
    return region(layout, top, BOUNDARY).bbox()


def rails(layout, top) -> db.Region:
    pins = gds.pin_shapes(layout, top)
    return pins["VDD"] + pins["VSS"]


def landing_bar(left=0, right=0, top=0) -> db.Region:
    x = round(template.TRACK_X_OFFSET/DBU)
    half = round((template.VIA1_SIZE/2 + template.VIA1_M1_ENCLOSURE)/DBU)
    height = round((template.VIA1_SIZE + 2*template.VIA1_M1_ENCLOSURE_END)/DBU)
    return db.Region(db.Box(x - half + left, 0, x + half - right, height - top))


# cell frame

@pytest.mark.parametrize("name", cells.CELLS)
def test_boundary_is_whole_sites_wide_and_one_row_high(layouts, name):
    layout, top = layouts[name]
    box = boundary(layout, top)
    site = round(template.SITE_WIDTH/layout.dbu)

    assert (box.left, box.bottom) == (0, 0)
    assert box.width() > 0 and box.width() % site == 0
    assert box.height() == round(template.ROW_HEIGHT/layout.dbu)


@pytest.mark.parametrize("name", cells.CELLS)
def test_rails_have_their_own_widths_at_top_and_bottom(layouts, name):
    layout, top = layouts[name]
    box = boundary(layout, top)
    pins = gds.pin_shapes(layout, top)

    vdd = db.Region(db.Box(0, box.top - round(template.VDD_RAIL_WIDTH/layout.dbu), box.right, box.top))
    vss = db.Region(db.Box(0, 0, box.right, round(template.VSS_RAIL_WIDTH/layout.dbu)))
    assert (pins["VDD"] ^ vdd).is_empty()
    assert (pins["VSS"] ^ vss).is_empty()


# via1 landings

@pytest.mark.parametrize("name", cells.CELLS)
def test_signal_pins_hold_a_via1_landing_on_a_track(layouts, name):
    layout, top = layouts[name]
    width = boundary(layout, top).width()
    pins = gds.pin_shapes(layout, top)
    signals = sorted(set(cells.module(name).PINS.values()) - set(RAILS))

    assert sorted(set(pins) - set(RAILS)) == signals
    for pin in signals:
        assert any(
            gds.landing_fits(pins[pin], x, layout.dbu) for x in gds.tracks(width, layout.dbu)
        ), f"{name} pin {pin} holds no landing on a track"


def test_tracks_sit_half_a_pitch_in_from_the_origin():
    assert gds.tracks(1440, DBU) == [240, 720, 1200]
    assert gds.tracks(480, DBU) == [240]
    assert gds.tracks(0, DBU) == []


def test_landing_fits_a_bar_at_its_limit():
    assert gds.landing_fits(landing_bar(), round(template.TRACK_X_OFFSET/DBU), DBU)


@pytest.mark.parametrize("trim", [
    {"left": STEP}, {"right": STEP}, {"top": STEP},
], ids=["left", "right", "top"])
def test_landing_does_not_fit_a_bar_one_grid_step_short(trim):
    assert not gds.landing_fits(landing_bar(**trim), round(template.TRACK_X_OFFSET/DBU), DBU)


def test_landing_does_not_fit_the_short_foot_of_an_l_shaped_pin():
    pin = db.Region(db.Polygon([
        db.Point(135, 1440), db.Point(135, 4020), db.Point(360, 4020),
        db.Point(360, 1600), db.Point(1305, 1600), db.Point(1305, 1440),
    ]))

    assert gds.landing_fits(pin, 240, DBU)
    assert not gds.landing_fits(pin, 1200, DBU)


# taps and implants

@pytest.mark.parametrize("name", LOGIC)
def test_logic_cells_have_no_tap_under_their_rails(layouts, name):
    layout, top = layouts[name]
    activ = region(layout, top, ACTIV)
    gates = region(layout, top, GATPOLY)

    # source diffusion reaches under the rails to its contacts; a tap has no gate
    taps = activ.interacting(rails(layout, top)).not_interacting(gates)
    assert taps.is_empty(), f"{name} has Activ under a rail: {taps}"


def test_tap_has_activ_under_both_rails(layouts):
    layout, top = layouts["zi_tap"]
    activ = region(layout, top, ACTIV)
    pins = gds.pin_shapes(layout, top)

    assert not (activ & pins["VDD"]).is_empty()
    assert not (activ & pins["VSS"]).is_empty()


@pytest.mark.parametrize("name", LOGIC)
def test_logic_psd_is_one_box_with_equal_overhang_from_the_nwell_edge(layouts, name):
    layout, top = layouts[name]
    width = boundary(layout, top).width()
    psd = region(layout, top, PSD)

    assert psd.count() == 1 and psd[0].is_box(), f"{name} pSD is not one box: {psd}"
    box = psd.bbox()
    assert -box.left == box.right - width
    assert box.bottom == round(template.NWELL_EDGE/layout.dbu)


@pytest.mark.parametrize("name", LOGIC)
def test_logic_psd_encloses_the_pmos_gates_by_psd_i1(layouts, name):
    layout, top = layouts[name]
    psd = region(layout, top, PSD)
    nwell_edge = round(template.NWELL_EDGE/layout.dbu)
    gates = region(layout, top, ACTIV) & region(layout, top, GATPOLY)
    pmos = [poly.bbox() for poly in gates.each() if poly.bbox().bottom >= nwell_edge]

    assert pmos, f"{name} has no PMOS gate"
    assert psd.bbox().top == max(gate.top for gate in pmos) + round(PSD_I1/layout.dbu)


@pytest.mark.parametrize("name", cells.CELLS)
def test_nwell_starts_at_the_nwell_edge(layouts, name):
    layout, top = layouts[name]

    assert region(layout, top, NWELL).bbox().bottom == round(template.NWELL_EDGE/layout.dbu)


def test_inverter_devices_are_as_wide_as_its_schematic(layouts):
    layout, top = layouts["zi_inv_1"]
    nwell_edge = round(template.NWELL_EDGE/layout.dbu)
    gates = region(layout, top, ACTIV) & region(layout, top, GATPOLY)
    widths = {
        "sg13_hv_pmos" if poly.bbox().bottom >= nwell_edge else "sg13_hv_nmos":
        round(poly.bbox().height()*layout.dbu, 3)
        for poly in gates.each()
    }
    cdl = (ROOT/"cells"/"zi_inv_1.cdl").read_text()

    assert widths == {"sg13_hv_nmos": 1.32, "sg13_hv_pmos": 1.135}
    for model, width in widths.items():
        assert f"{model} m=1 w={width:g}u" in cdl


def test_tap_psd_stays_inside_the_sides_and_bottom_edge(layouts):
    layout, top = layouts["zi_tap"]
    width = boundary(layout, top).width()
    inset = round(template.TAP_PSD_INSET/layout.dbu)
    psd = region(layout, top, PSD)

    assert psd.count() == 1 and psd[0].is_box(), f"zi_tap pSD is not one box: {psd}"
    box = psd.bbox()
    assert (box.left, box.bottom, box.right) == (inset, inset, width - inset)
    assert box.area()*layout.dbu**2 >= template.TAP_PSD_MIN_AREA


def test_tap_psd_encloses_only_the_p_tap_by_psd_c1(layouts):
    layout, top = layouts["zi_tap"]
    psd = region(layout, top, PSD)
    activ = region(layout, top, ACTIV)
    enclosure = round(template.TAP_PSD_ENCLOSURE/layout.dbu)
    ptap = activ.interacting(psd)

    assert ptap.count() == 1
    assert (ptap.sized(enclosure) - psd).is_empty()
    assert (activ - ptap).count() == 1
    assert (activ - ptap).bbox().bottom > round(template.NWELL_EDGE/layout.dbu)


@pytest.mark.parametrize("width, activ", [(0.96, 0.30), (0.53, 0.30), (1.92, 0.30), (0.96, 0.60)])
def test_tap_psd_meets_psd_k_at_any_width(width, activ):
    shape = template.tap_psd(width, activ)

    assert shape.left == template.TAP_PSD_INSET
    assert shape.right == pytest.approx(width - template.TAP_PSD_INSET, abs=1e-9)
    assert shape.width*shape.height >= template.TAP_PSD_MIN_AREA
    assert shape.top >= template.TAP_PSD_INSET + 2*template.TAP_PSD_ENCLOSURE + activ - 1e-9


def test_tap_psd_raised_only_as_far_as_psd_k_asks():
    # 0.64 um wide, Activ 0.30 um: 0.36 um of pSD gives 0.2304 um2
    shape = template.tap_psd(0.96, 0.30)
    assert shape.top == 0.555

    # wide enough that the Activ's own enclosure gives the area
    shape = template.tap_psd(1.92, 0.30)
    assert shape.top == pytest.approx(0.52, abs=1e-9)


def test_tap_psd_refuses_a_tap_too_narrow_for_its_activ():
    # 0.16 inset and 0.03 enclosure on each side of 0.15 um of Activ
    assert template.tap_psd(0.53, 0.30).left == template.TAP_PSD_INSET
    with pytest.raises(ValueError, match="no room"):
        template.tap_psd(0.525, 0.30)


@pytest.mark.parametrize("vss, vdd, edge", [
    (2.31, 0.785, 2.31), (0.60, 2.31, 2.31), (0.0, 0.785, None), (0.60, -0.1, None),
], ids=["vss-at-edge", "vdd-at-edge", "no-vss", "negative-vdd"])
def test_canvas_refuses_rails_that_do_not_fit_the_row(vss, vdd, edge):
    with pytest.raises(ValueError, match="do not fit"):
        template.make_canvas(template.ROW_HEIGHT, vss, vdd, edge)


def test_canvas_accepts_rails_just_inside_the_nwell_edge():
    assert template.make_canvas(template.ROW_HEIGHT, 2.305, 2.305)._well_edge_height == template.NWELL_EDGE


def test_canvas_of_a_trial_row_has_its_nwell_edge_at_half_height():
    assert template.make_canvas(5.46, 1.22, 1.22)._well_edge_height == 2.73


# block power grid

M1_E = 0.22


def followpin_clearance(layout, top, width: float) -> float:
    """Least distance, up to 1 um, from Metal1 followpins of this width on both
    row edges to any cell Metal1 that is not a rail."""
    box = boundary(layout, top)
    half = round(width/2/layout.dbu)
    stripes = db.Region(db.Box(0, -half, box.right, half))
    stripes += db.Region(db.Box(0, box.top - half, box.right, box.top + half))
    metal = region(layout, top, (8, 0)) - rails(layout, top)
    if not (stripes & metal).is_empty():
        return 0.0
    reach = round(1.0/layout.dbu)
    distances = [pair.distance() for pair in stripes.separation_check(metal, reach).each()]
    return min(distances, default=reach)*layout.dbu


@pytest.mark.parametrize("name", LOGIC)
def test_followpins_keep_m1_e_from_cell_metal1(layouts, name):
    layout, top = layouts[name]

    assert followpin_clearance(layout, top, template.FOLLOWPIN_WIDTH) >= M1_E - 1e-9


def test_followpins_one_grid_step_wider_break_m1_e(layouts):
    layout, top = layouts["zi_inv_1"]

    assert followpin_clearance(layout, top, template.FOLLOWPIN_WIDTH + 0.01) < M1_E


def test_followpins_lie_on_both_rails():
    assert template.FOLLOWPIN_WIDTH == pytest.approx(2*template.VSS_RAIL_WIDTH, abs=1e-9)
    assert template.FOLLOWPIN_WIDTH <= 2*template.VDD_RAIL_WIDTH
