from dataclasses import dataclass, field

import klayout.db as db
from c4m.pdk import ihpsg13g2 as ihp
from pdkmaster.io.klayout import export2db

from zidra import template
from zidra.cells import dice_parts as parts

PINS = {"D": "D", "CLK": "CLK", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
FUNCTION = {}

# left to right: na and nc at the two ends, nb's devices on the left half and nd's on the right
PARTS = (
    ("na", parts.Latch, {"nets": {"node": "na", "ngate": "nb", "pgate": "nd"}, "fingers": 2, "size": "max"}),
    ("nb", parts.Latch, {"nets": {"node": "nb", "ngate": "nc", "pgate": "na"}, "fingers": 1, "size": "min"}),
    ("stage3", parts.Stage3, {"nets": {"clk": "clki"}}),
    ("eq_b", parts.Equaliser, {"nets": {"node": "nb"}}),
    ("buffer", parts.ClockBuffer, {}),
    ("stage1", parts.Stage1, {"nets": {"clk": "clki"}}),
    ("stage2", parts.Stage2, {"nets": {"clk": "clki"}}),
    ("celem", parts.CElement, {}),
    ("eq_d", parts.Equaliser, {"nets": {"node": "nd"}}),
    ("nd", parts.Latch, {"nets": {"node": "nd", "ngate": "na", "pgate": "nc"}, "fingers": 1, "size": "min"}),
    ("nc", parts.Latch, {"nets": {"node": "nc", "ngate": "nd", "pgate": "nb"}, "fingers": 2, "size": "max"}),
)
# na is mirrored so that its gate pads face inward and the wiring keeps clear of the left side
MIRRORED = {"na"}
RENAME = {"d": "D", "clk": "CLK", "q": "Q", "vdd": "VDD", "vss": "VSS"}
# the pad columns that stay whole as the cell's pins; every other pad column is cut back to its pad
PIN_COLUMNS = {("stage1", "D"), ("buffer", "CLK")}
LABELLED = ("na", "nb", "nc", "nd", "ne")

# kit layers
GATPOLY, CONT = (5, 0), (6, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
VIA1, METAL2, VIA2, METAL3, METAL3_TEXT = (19, 0), (10, 0), (29, 0), (30, 0), (30, 25)
BOUNDARY = (189, 4)

# via and metal rules (um): V1.a, V1.c, V1.c1, M2.c1, M2.a, M2.b, M2.d, V1.b; a 0.20 um wire
# encloses a via's sides by M2.c's 0.005 um
VIA = 0.19
M1_SIDE, M1_END = 0.01, 0.05
METAL_END = 0.05
METAL_WIDTH = 0.20
METAL_SPACE = 0.21
METAL_AREA = 0.144
M1_AREA = 0.09
VIA_SPACE = 0.22
# a gate pad's via may sit this far off the pad's centre, on its landing
PAD_SHIFT = 0.06
# pad columns are longer than this; a cut pad keeps this length, which gives M1.d's 0.09 um2
PAD_COLUMN = 2.5
PAD_LENGTH = 0.43
PAD_HEIGHT = 0.5
TRACK_PITCH = 0.42
TRACK_OFFSET = 0.21


class RouteError(Exception):
    pass


@dataclass
class Point:
    net: str
    box: db.Box
    x: int = 0


@dataclass(eq=False)
class Net:
    name: str
    points: list[Point] = field(default_factory=list)
    track: int | None = None


def layout(factory) -> db.Layout:
    """The cell, assembled from flexcell parts and wired in Metal2 and Metal3."""
    result = db.Layout()
    result.dbu = 0.001
    top = result.create_cell("zi_dicetspc_1")
    dbu = result.dbu
    nets: dict[str, Net] = {}
    pins: dict[str, db.Region] = {}
    x = 0

    for part, cls, args in PARTS:
        cell = factory.getcreate_cell(name=f"zi_dicetspc_1_{part}", cell_class=cls, **args)
        width = round(cell.layout.boundary.right/dbu)
        shift = db.Trans(db.Trans.M90, x + width, 0) if part in MIRRORED else db.Trans(x, 0)

        # devices and frame; Metal1 comes from the nets below
        drawn = export2db(cell, gds_layers=ihp.gds_layers, textgds_layers=ihp.textgds_layers,
                          add_pin_label=False, merge=True)
        source = drawn.cell(cell.name)
        for index in drawn.layer_indexes():
            info = drawn.get_info(index)
            if (info.layer, info.datatype) == METAL1 or info.datatype in (2, 25):
                continue
            region = db.Region(source.begin_shapes_rec(index)).transformed(shift)
            top.shapes(result.layer(info.layer, info.datatype)).insert(region)

        contacts = db.Region(source.begin_shapes_rec(drawn.layer(*CONT)))
        poly = db.Region(source.begin_shapes_rec(drawn.layer(*GATPOLY)))
        for net in cell.circuit.nets:
            name = RENAME.get(net.name, net.name)
            metal = db.Region()
            for shape in cell.layout.filter_polygons(net=net, mask=template.TECH.primitives["Metal1"].mask,
                                                     split=True):
                box = db.DBox(shape.shape.left, shape.shape.bottom, shape.shape.right, shape.shape.top).to_itype(dbu)
                if box.height() > round(PAD_COLUMN/dbu) and (part, name) not in PIN_COLUMNS:
                    box = pad_only(box, contacts, poly, dbu)
                metal.insert(box)
            metal = metal.transformed(shift)
            metal.merge()
            top.shapes(result.layer(*METAL1)).insert(metal)
            if name in ("VDD", "VSS"):
                continue
            if (part, name) in PIN_COLUMNS or name == "Q":
                pins.setdefault(name, db.Region()).insert(metal)
            for polygon in metal.each():
                nets.setdefault(name, Net(name)).points.append(Point(name, polygon.bbox()))
        x += width

    height = round(template.ROW_HEIGHT/dbu)
    top.shapes(result.layer(*BOUNDARY)).insert(db.Box(0, 0, x, height))
    route(result, top, [net for net in nets.values() if len(net.points) > 1], x)

    # pins and labels
    pins["VSS"] = db.Region(db.Box(0, 0, x, round(template.VSS_RAIL_WIDTH/dbu)))
    pins["VDD"] = db.Region(db.Box(0, height - round(template.VDD_RAIL_WIDTH/dbu), x, height))
    for name, region in pins.items():
        region.merge()
        top.shapes(result.layer(*METAL1_PIN)).insert(region)
        biggest = max(region.each(), key=lambda polygon: polygon.area())
        centre = biggest.bbox().center()
        top.shapes(result.layer(*METAL1_TEXT)).insert(db.Text(name, centre.x, centre.y))
    for name in LABELLED:
        net = nets[name]
        y = track_y(net.track, dbu)
        top.shapes(result.layer(*METAL3_TEXT)).insert(db.Text(name, net.points[0].x, y))

    merged = db.Region(top.shapes(result.layer(*METAL1)))
    merged.merge()
    top.shapes(result.layer(*METAL1)).clear()
    top.shapes(result.layer(*METAL1)).insert(merged)
    return result


def pad_only(box: db.Box, contacts: db.Region, poly: db.Region, dbu: float) -> db.Box:
    """A gate pad's Metal1 column cut back to the pad; columns with no pad stay whole."""
    pads = (contacts & db.Region(box)).interacting(poly)
    if pads.is_empty():
        return box
    centre = pads.bbox().center().y
    half = round(PAD_LENGTH/2/dbu)
    return db.Box(box.left, centre - half, box.right, centre + half)


def track_y(track: int, dbu: float) -> int:
    return round((TRACK_OFFSET + track*TRACK_PITCH)/dbu)


def spread(nets: list[Net], pitch: int, most: int, pad_height: int, grid: int) -> None:
    """Pull apart the vias of neighbouring gate pads of different nets, within their landings."""
    pads = sorted((point for net in nets for point in net.points if point.box.height() < pad_height),
                  key=lambda point: point.x)
    for left, right in zip(pads, pads[1:]):
        short = pitch - (right.x - left.x)
        if left.net != right.net and 0 < short <= 2*most:
            shift = -(-short//(2*grid))*grid
            left.x -= shift
            right.x += shift


def route(result: db.Layout, top: db.Cell, nets: list[Net], width: int, budget: int = 200000) -> None:
    """Each net gets one Metal3 track and each of its points a Via1 and a Metal2 drop to it.

    Tracks are searched depth first, nets with the longest span first, and the
    search gives up after a fixed number of trials. The wiring keeps half a
    metal space inside the cell's sides, so that two cells can abut.
    """
    dbu = result.dbu
    um = lambda value: round(value/dbu)
    half_via = um(VIA/2)
    landing_half_width = um(VIA/2 + M1_SIDE)
    landing_half_height = um(VIA/2 + M1_END)
    metal_half = um(METAL_WIDTH/2)
    metal_end = um(VIA/2 + METAL_END)
    space = um(METAL_SPACE)
    via_pitch = um(VIA + VIA_SPACE)
    least_length = um(METAL_AREA/METAL_WIDTH)
    ceiling = round(template.ROW_HEIGHT/dbu) - space//2
    floor = space//2
    tracks = [track for track in range(11)
              if floor <= track_y(track, dbu) - metal_end and track_y(track, dbu) + metal_end <= ceiling]

    for net in nets:
        for point in net.points:
            point.x = point.box.center().x
    grid = um(template.MANUFACTURING_GRID)
    for net in nets:
        for point in net.points:
            point.x = round(point.x/grid)*grid
    spread(nets, via_pitch, um(PAD_SHIFT), um(PAD_HEIGHT), grid)

    def drops_for(point: Point, y_track: int) -> tuple[int, list[db.Box]]:
        """The via's height and the Metal2 drops that may join it to the track, best first."""
        low = point.box.bottom + landing_half_height
        high = point.box.top - landing_half_height
        y_via = min(max(y_track, low), high) if low <= high else point.box.center().y
        y_via = round(y_via/grid)*grid
        bottom, upper = min(y_via, y_track) - metal_end, max(y_via, y_track) + metal_end
        if upper - bottom >= least_length:
            return y_via, [db.Box(point.x - metal_half, bottom, point.x + metal_half, upper)]

        # a short drop is lengthened for M2.d, down or up, inside the cell
        found = []
        for start in (upper - least_length, bottom):
            start = min(max(start, floor), ceiling - least_length)
            found.append(db.Box(point.x - metal_half, start, point.x + metal_half, start + least_length))
        return y_via, found

    def landing(point: Point, y_via: int) -> db.Box:
        box = db.Box(point.x - landing_half_width, y_via - landing_half_height,
                     point.x + landing_half_width, y_via + landing_half_height)
        # a short source or drain stub grows away from its rail until it meets M1.d
        if (db.Region(box) + db.Region(point.box)).merged().area()*dbu**2 < M1_AREA:
            if y_via < um(template.NWELL_EDGE):
                box = db.Box(box.left, box.bottom, box.right, box.bottom + um(PAD_LENGTH))
            else:
                box = db.Box(box.left, box.top - um(PAD_LENGTH), box.right, box.top)
        return box

    def option(net: Net, track: int, placed) -> tuple[db.Box, list[tuple[int, db.Box]]] | None:
        """The net's Metal3 segment and drops on this track, or None where they clash."""
        y_track = track_y(track, dbu)
        left = min(point.x for point in net.points) - metal_end
        right = max(point.x for point in net.points) + metal_end
        if left < space//2 or right > width - space//2:
            return None
        segment = db.Box(left, y_track - metal_half, right, y_track + metal_half)
        for other_track, other_segment, _ in placed.values():
            if other_track == track and segment.enlarged(space - 1, space - 1).overlaps(other_segment):
                return None

        others = [(other_point, y, box) for other, (_, _, other_drops) in placed.items()
                  for other_point, (y, box) in zip(other.points, other_drops)]
        chosen = []
        for point in net.points:
            y_via, candidates = drops_for(point, y_track)
            if any(abs(point.x - other.x) < via_pitch and abs(y_via - y) < via_pitch for other, y, _ in others):
                return None
            free = [box for box in candidates
                    if not any(box.enlarged(space - 1, space - 1).overlaps(other_box) for _, _, other_box in others)]
            if not free:
                return None
            chosen.append((y_via, free[0]))
        return segment, chosen

    order = sorted(nets, key=lambda net: -(max(p.x for p in net.points) - min(p.x for p in net.points)))
    placed: dict = {}
    trials = 0
    deepest = [0]

    def search(index: int) -> bool:
        nonlocal trials
        deepest[0] = max(deepest[0], index)
        if index == len(order):
            return True
        net = order[index]
        centre_y = sum(point.box.center().y for point in net.points)//len(net.points)
        for track in sorted(tracks, key=lambda track: abs(track_y(track, dbu) - centre_y)):
            trials += 1
            if trials > budget:
                raise RouteError(f"zi_dicetspc_1: no routing found in {budget} trials; "
                                 f"net {order[deepest[0]].name} found no track")
            found = option(net, track, placed)
            if found is None:
                continue
            segment, drops = found
            placed[net] = (track, segment, drops)
            if search(index + 1):
                return True
            del placed[net]
        return False

    if not search(0):
        raise RouteError(f"zi_dicetspc_1: the nets cannot all be given a Metal3 track; "
                         f"net {order[deepest[0]].name} found none")

    for net, (track, segment, drops) in placed.items():
        net.track = track
        y_track = track_y(track, dbu)
        top.shapes(result.layer(*METAL3)).insert(segment)
        for point, (y_via, box) in zip(net.points, drops):
            top.shapes(result.layer(*VIA1)).insert(
                db.Box(point.x - half_via, y_via - half_via, point.x + half_via, y_via + half_via))
            top.shapes(result.layer(*METAL1)).insert(landing(point, y_via))
            top.shapes(result.layer(*METAL2)).insert(box)
            top.shapes(result.layer(*VIA2)).insert(
                db.Box(point.x - half_via, y_track - half_via, point.x + half_via, y_track + half_via))
