import argparse
import os
import sys
from fractions import Fraction
from math import sqrt
from pathlib import Path

import klayout.db as db

from zidra.char import netlist

CELL = "zi_dicetspc_1"
GDS = Path("build/gds")/f"{CELL}.gds"
NETS = ("na", "nb", "nc", "nd", "ne")
FIGURES = {
    "spacing_ac_um": ("na", "nc"),
    "spacing_bd_um": ("nb", "nd"),
    "spacing_ne_nb_um": ("ne", "nb"),
    "spacing_ne_nd_um": ("ne", "nd"),
}

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
TEXTS = {(8, 25): METAL1, (10, 25): METAL2, (30, 25): METAL3}


class SpacingError(Exception):
    pass


def read_layout(path: Path, cell: str) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise SpacingError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise SpacingError(f"{path} has no cell {cell}")

    # flatten the copy in memory, because labels and shapes in subcells are not seen when probing the top circuit
    top.flatten(True)
    return layout, top


def labels(layout: db.Layout, top: db.Cell) -> list[tuple[str, tuple[int, int], db.Point]]:
    found = []
    for text_layer, metal in TEXTS.items():
        for shape in top.shapes(layout.layer(*text_layer)).each(db.Shapes.STexts):
            try:
                name = shape.text.string
            except (RuntimeError, UnicodeDecodeError):
                raise SpacingError(f"{top.name}: a label on {text_layer[0]}/{text_layer[1]} is not readable text") from None
            found.append((name, metal, db.Point(shape.text.x, shape.text.y)))
    return found


def diffusions(layout: db.Layout, top: db.Cell, names=NETS) -> dict[str, list[db.Polygon]]:
    """Source and drain regions reached by each named net, as merged polygons in database units."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(spec, name):
        return extractor.make_layer(layout.layer(*spec), name)

    activ = layer(ACTIV, "activ")
    gatpoly = layer(GATPOLY, "gatpoly")
    diffusion = activ - gatpoly
    extractor.register(diffusion, "diffusion")
    conductors = {
        METAL1: layer(METAL1, "metal1"),
        METAL2: layer(METAL2, "metal2"),
        METAL3: layer(METAL3, "metal3"),
    }
    cont = layer(CONT, "cont")
    via1 = layer(VIA1, "via1")
    via2 = layer(VIA2, "via2")

    # connectivity
    for region in (diffusion, gatpoly, cont, via1, via2, *conductors.values()):
        extractor.connect(region)
    extractor.connect(diffusion, cont)
    extractor.connect(gatpoly, cont)
    extractor.connect(cont, conductors[METAL1])
    extractor.connect(conductors[METAL1], via1)
    extractor.connect(via1, conductors[METAL2])
    extractor.connect(conductors[METAL2], via2)
    extractor.connect(via2, conductors[METAL3])
    extractor.extract_netlist()

    # labels to nets
    nets = {}
    carried: dict[int, set[str]] = {}
    for name, metal, point in labels(layout, top):
        net = extractor.probe_net(conductors[metal], point)
        if net is None:
            if name in names:
                raise SpacingError(
                    f"{top.name}: label {name} at ({point.x*layout.dbu:.3f}, {point.y*layout.dbu:.3f}) um "
                    f"is on no {metal[0]}/{metal[1]} shape")
            continue
        carried.setdefault(net.cluster_id, set()).add(name)
        if name not in names:
            continue
        if name in nets and nets[name].cluster_id != net.cluster_id:
            raise SpacingError(f"{top.name}: {name} is labelled on two unconnected nets")
        nets[name] = net

    # diffusion of each net
    found = {}
    for name in names:
        if name not in nets:
            raise SpacingError(f"{top.name}: no label {name} on a metal text layer")
        others = sorted(carried[nets[name].cluster_id] - {name})
        if others:
            raise SpacingError(f"{top.name}: {name} is shorted to {', '.join(others)}")
        region = extractor.shapes_of_net(nets[name], diffusion, True)
        region.merge()
        if region.is_empty():
            raise SpacingError(f"{top.name}: {name} reaches no diffusion")
        found[name] = list(region.each())
    return found


def point_segment(point: db.Point, edge: db.Edge) -> Fraction:
    """Squared distance from a point to a segment, exact in database units."""
    dx, dy = edge.x2 - edge.x1, edge.y2 - edge.y1
    px, py = point.x - edge.x1, point.y - edge.y1
    length = dx*dx + dy*dy
    along = px*dx + py*dy
    if length == 0 or along <= 0:
        return Fraction(px*px + py*py)
    if along >= length:
        return Fraction((point.x - edge.x2)**2 + (point.y - edge.y2)**2)
    cross = px*dy - py*dx
    return Fraction(cross*cross, length)


def distance(first: list[db.Polygon], second: list[db.Polygon]) -> float:
    """Least edge-to-edge distance between two sets of polygons, in database units."""
    least = None
    for a in first:
        for b in second:
            for edge_a in a.each_edge():
                for edge_b in b.each_edge():
                    if edge_a.intersects(edge_b):
                        return 0.0
                    squared = min(
                        point_segment(edge_a.p1, edge_b), point_segment(edge_a.p2, edge_b),
                        point_segment(edge_b.p1, edge_a), point_segment(edge_b.p2, edge_a))
                    if least is None or squared < least:
                        least = squared
    return sqrt(least)


def measure(path: Path, cell: str = CELL) -> dict[str, float]:
    """Spacing figures of the cell's latch nodes, in um."""
    layout, top = read_layout(path, cell)
    regions = diffusions(layout, top)
    return {figure: distance(regions[a], regions[b])*layout.dbu for figure, (a, b) in FIGURES.items()}


def check_netlist(path: Path, cell: str = CELL) -> None:
    subckt = netlist.read(path, cell)
    known = subckt.nets() | set(subckt.ports)
    for line in subckt.others:
        known |= set(line.split()[1:3])
    missing = [name for name in NETS if name not in known]
    if missing:
        raise SpacingError(f"{path}: {cell} has no net {', '.join(missing)}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m zidra.measure.spacing",
        description=f"least diffusion spacing between the same-potential latch nodes of {CELL}")
    parser.add_argument("--gds", type=Path, default=GDS, help=f"layout (default {GDS})")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST") or None,
                        help="netlist that names the nodes (default $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", default=CELL, help=f"cell to measure (default {CELL})")
    args = parser.parse_args(argv)

    if args.netlist is None:
        print("spacing: no netlist; give --netlist or run it as a signoff bench", file=sys.stderr)
        return 1
    try:
        check_netlist(Path(args.netlist), args.cell)
        values = measure(args.gds, args.cell)
    except (SpacingError, netlist.NetlistError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        return 1

    for figure, value in values.items():
        print(f"{figure} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
