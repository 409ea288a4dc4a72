import klayout.db as db
import pytest

from zidra import cells, template
from zidra.views import gds

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
BOUNDARY = (189, 4)
RAILS = ("VDD", "VSS")
LOGIC = ("zi_inv_1", "zi_tie")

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
def test_rails_are_rail_width_high_at_top_and_bottom(layouts, name):
    layout, top = layouts[name]
    box = boundary(layout, top)
    rail = round(template.RAIL_WIDTH/layout.dbu)
    pins = gds.pin_shapes(layout, top)

    vdd = db.Region(db.Box(0, box.top - rail, box.right, box.top))
    vss = db.Region(db.Box(0, 0, box.right, rail))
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


def test_inverter_psd_lies_at_or_above_the_nwell_edge(layouts):
    layout, top = layouts["zi_inv_1"]
    psd = region(layout, top, PSD)

    assert not psd.is_empty()
    assert psd.bbox().bottom >= round(template.NWELL_EDGE/layout.dbu)
