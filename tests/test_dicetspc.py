import klayout.db as db
import pytest

from zidra import template
from zidra.cells import zi_dicetspc_1 as dice

DBU = 0.001
HEIGHT = round(template.ROW_HEIGHT/DBU)
WIDTH = 10000
M1_TEXT, M3_TEXT = (8, 25), (30, 25)


def synthetic(points: dict[str, list[tuple[int, int, int, int]]]) -> tuple[db.Layout, db.Cell, list[dice.Net]]:
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("probe")
    nets = []
    for name, boxes in points.items():
        net = dice.Net(name)
        net.points = [dice.Point(name, db.Box(*box)) for box in boxes]
        nets.append(net)
    return layout, top, nets


def region(layout, top, layer) -> db.Region:
    found = db.Region(top.shapes(layout.layer(*layer)))
    found.merge()
    return found


# routing

def test_route_joins_each_net_on_its_own_track():
    layout, top, nets = synthetic({
        "a": [(1000, 820, 1160, 1545), (5000, 820, 1160 + 4000, 1545)],
        "b": [(3000, 2980, 3160, 3615), (7000, 2980, 7160, 3615)],
    })
    dice.route(layout, top, nets, WIDTH)

    assert nets[0].track != nets[1].track
    metal3 = region(layout, top, dice.METAL3)
    assert metal3.count() == 2
    assert region(layout, top, dice.VIA1).count() == 4
    assert region(layout, top, dice.VIA2).count() == 4


def test_route_keeps_wiring_half_a_space_inside_the_row():
    layout, top, nets = synthetic({
        "a": [(1000, 820, 1160, 1095), (5000, 820, 5160, 1095)],
        "b": [(3000, 3340, 3160, 3615), (7000, 3340, 7160, 3615)],
    })
    dice.route(layout, top, nets, WIDTH)

    edge = round(dice.METAL_SPACE/2/DBU)
    for layer in (dice.METAL2, dice.METAL3):
        box = region(layout, top, layer).bbox()
        assert box.bottom >= edge and box.top <= HEIGHT - edge, layer


@pytest.mark.parametrize("x, routed", [(250, True), (245, False), (WIDTH - 250, True), (WIDTH - 245, False)],
                         ids=["left-inside", "left-past", "right-inside", "right-past"])
def test_route_keeps_wiring_half_a_space_inside_the_sides(x, routed):
    # a point's segment reaches 145 nm past its via centre, and the side keeps 105 nm
    layout, top, nets = synthetic({"a": [(x - 80, 820, x + 80, 1545), (5000, 820, 5160, 1545)]})
    if not routed:
        with pytest.raises(dice.RouteError):
            dice.route(layout, top, nets, WIDTH)
        return
    dice.route(layout, top, nets, WIDTH)

    box = region(layout, top, dice.METAL3).bbox()
    edge = round(dice.METAL_SPACE/2/DBU)
    assert box.left >= edge and box.right <= WIDTH - edge


def test_route_lengthens_short_drops_for_metal2_area():
    layout, top, nets = synthetic({"a": [(1000, 820, 1160, 1545), (5000, 820, 5160, 1545)]})
    dice.route(layout, top, nets, WIDTH)

    for polygon in region(layout, top, dice.METAL2).each():
        assert polygon.area()*DBU**2 >= dice.METAL_AREA - 1e-9


def test_route_fails_plainly_when_two_nets_cross_over_each_other():
    # at one x net a lies below net b, at the other above it, so their drops always meet
    layout, top, nets = synthetic({
        "a": [(1000, 820, 1160, 1095), (5000, 3340, 5160, 3615)],
        "b": [(1000, 3340, 1160, 3615), (5000, 820, 5160, 1095)],
    })
    with pytest.raises(dice.RouteError, match="cannot all be given a Metal3 track"):
        dice.route(layout, top, nets, WIDTH)


def test_route_stops_after_its_trial_budget():
    layout, top, nets = synthetic({
        "a": [(1000, 820, 1160, 1545), (5000, 820, 5160, 1545)],
        "b": [(3000, 2980, 3160, 3615), (7000, 2980, 7160, 3615)],
    })
    with pytest.raises(dice.RouteError, match="in 1 trials"):
        dice.route(layout, top, nets, WIDTH, budget=1)


# gate pads

@pytest.mark.parametrize("gap, moved", [(390, 10), (350, 30), (330, 40), (450, 0), (280, 0)],
                         ids=["just-short", "short", "shorter", "far-enough", "too-close-to-move"])
def test_spread_parts_neighbouring_pads_on_the_grid(gap, moved):
    # moved to exactly the via pitch, in grid steps, where 60 nm a side is enough
    _, _, nets = synthetic({"a": [(1000, 1940, 1160, 2200)], "b": [(1000 + gap, 2420, 1160 + gap, 2680)]})
    for net in nets:
        net.points[0].x = net.points[0].box.center().x
    dice.spread(nets, 410, 60, 500, 5)

    left, right = nets[0].points[0], nets[1].points[0]
    assert left.x == 1080 - moved and right.x == 1080 + gap + moved


def test_spread_leaves_pads_of_one_net():
    _, _, nets = synthetic({"a": [(1000, 1940, 1160, 2200), (1390, 2420, 1550, 2680)]})
    for point in nets[0].points:
        point.x = point.box.center().x
    dice.spread(nets, 410, 60, 500, 5)

    assert [point.x for point in nets[0].points] == [1080, 1470]


def test_pad_column_is_cut_back_to_its_pad():
    column = db.Box(150, 820, 360, 3615)
    pad = db.Region(db.Box(175, 2150, 335, 2310))
    poly = db.Region(db.Box(100, 2100, 400, 2360))

    cut = dice.pad_only(column, pad, poly, DBU)
    assert (cut.left, cut.right) == (150, 360)
    assert cut.height() == round(dice.PAD_LENGTH/DBU)
    assert cut.center().y == 2230


def test_column_on_source_or_drain_stays_whole():
    column = db.Box(980, 820, 1190, 3615)
    contacts = db.Region(db.Box(1005, 995, 1165, 1155))
    poly = db.Region(db.Box(100, 2100, 400, 2360))

    assert dice.pad_only(column, contacts, poly, DBU) == column


# the cell

@pytest.fixture(scope="module")
def cell():
    _, factory = template.new_library()
    layout = dice.layout(factory)
    return layout, layout.cell("zi_dicetspc_1")


def test_cell_fits_between_taps(cell):
    layout, top = cell
    width = region(layout, top, dice.BOUNDARY).bbox().width()*DBU

    assert width <= template.WIDEST_CELL
    assert round(width/template.SITE_WIDTH, 9).is_integer()


def test_cell_labels_its_pins_and_latch_nodes(cell):
    layout, top = cell
    pins = sorted(shape.text.string for shape in top.shapes(layout.layer(*M1_TEXT)).each())
    nodes = sorted(shape.text.string for shape in top.shapes(layout.layer(*M3_TEXT)).each())

    assert pins == ["CLK", "D", "Q", "VDD", "VSS"]
    assert nodes == ["na", "nb", "nc", "nd", "ne"]


def test_cell_has_the_schematic_devices(cell):
    from zidra.study import rail_width

    nmos, pmos = rail_width.device_widths(*cell)
    assert len(nmos) == 29 and len(pmos) == 17
    assert sum(nmos) == pytest.approx(6*0.76 + 23*1.32, abs=1e-6)
    assert sum(pmos) == pytest.approx(8*0.76 + 9*1.135, abs=1e-6)
