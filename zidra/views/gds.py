import argparse
import sys
from pathlib import Path

import klayout.db as db
from c4m.pdk import ihpsg13g2 as ihp
from pdkmaster.io.klayout import export2db

from zidra import cells, template
from zidra.views.layers import BOUNDARY, METAL1, METAL1_PIN, METAL1_TEXT, RAILS, PinError, labelled_pins


class LayoutError(Exception):
    pass


def export(name: str, factory) -> db.Layout:
    module = cells.module(name)
    if hasattr(module, "layout"):
        # assembled from several flexcell parts, with its pins already labelled
        layout = module.layout(factory)
        snap_pins(layout, layout.cell(name))
        return layout
    cell = module.generate(factory)
    layout = export2db(
        cell, gds_layers=ihp.gds_layers, textgds_layers=ihp.textgds_layers,
        add_pin_label=True, merge=True,
    )
    top = layout.cell(cell.name)
    top.name = name
    rename_pins(layout, top, module.PINS)
    bbox = cell.layout.boundary
    box = db.DBox(bbox.left, bbox.bottom, bbox.right, bbox.top)
    top.shapes(layout.layer(*BOUNDARY)).insert(box)
    snap_pins(layout, top)
    return layout


def rename_pins(layout: db.Layout, top: db.Cell, names: dict) -> None:
    shapes = top.shapes(layout.layer(*METAL1_TEXT))
    seen = set()
    for shape in list(shapes.each()):
        if not shape.is_text():
            continue
        old = shape.text.string
        if old not in names:
            raise LayoutError(f"{top.name}: generator net '{old}' has no pin name")
        text = shape.text
        text.string = names[old]
        shape.text = text
        seen.add(old)
    missing = sorted(set(names) - seen)
    if missing:
        raise LayoutError(f"{top.name}: no label for generator net(s) {', '.join(missing)}")


def pin_shapes(layout: db.Layout, top: db.Cell) -> dict[str, db.Region]:
    try:
        return labelled_pins(layout, top)
    except PinError as error:
        raise LayoutError(str(error)) from None


def landing_size(dbu: float) -> tuple[int, int]:
    """Half width and height of a Via1 landing on Metal1, in database units."""
    half = round((template.VIA1_SIZE/2 + template.VIA1_M1_ENCLOSURE)/dbu)
    height = round((template.VIA1_SIZE + 2*template.VIA1_M1_ENCLOSURE_END)/dbu)
    return half, height


def landing_fits(pin: db.Region, x: int, dbu: float) -> bool:
    """True where some Via1 landing centred on x lies wholly on the pin's metal."""
    half, height = landing_size(dbu)
    column = pin & db.Region(db.Box(x - half, pin.bbox().bottom, x + half, pin.bbox().top))
    column.merge()
    for poly in column.each():
        box = poly.bbox()
        if box.left == x - half and box.right == x + half and box.height() >= height \
                and (db.Region(box) - pin).is_empty():
            return True
    return False


def tracks(width: int, dbu: float) -> list[int]:
    pitch = round(template.TRACK_X_PITCH/dbu)
    x = round(template.TRACK_X_OFFSET/dbu)
    found = []
    while x < width:
        found.append(x)
        x += pitch
    return found


def snap_pins(layout: db.Layout, top: db.Cell) -> None:
    """Widen each signal pin bar until it holds a Via1 landing on a vertical track."""
    dbu = layout.dbu
    metal1 = layout.layer(*METAL1)
    metal1_pin = layout.layer(*METAL1_PIN)
    width = db.Region(top.shapes(layout.layer(*BOUNDARY))).bbox().width()
    half, _ = landing_size(dbu)
    space = round(template.M1_SPACE/dbu)

    for name, pin in pin_shapes(layout, top).items():
        if name in RAILS:
            continue
        if any(landing_fits(pin, x, dbu) for x in tracks(width, dbu)):
            continue
        box = pin.bbox()
        others = db.Region(top.shapes(metal1)) - pin
        others.merge()
        choices = sorted(tracks(width, dbu), key=lambda x: abs(x - box.center().x))
        for x in choices:
            grown = db.Box(min(box.left, x - half), box.bottom, max(box.right, x + half), box.top)
            # half the Metal1 space at each side keeps abutted pins apart
            if grown.left < space//2 or grown.right > width - space//2:
                continue
            if not (others & db.Region(grown).sized(space - 1)).is_empty():
                continue
            top.shapes(metal1).insert(grown)
            top.shapes(metal1_pin).insert(grown)
            break
        else:
            raise LayoutError(f"{top.name}: pin {name} cannot reach a {template.TRACK_X_PITCH} um track")
    for index in (metal1, metal1_pin):
        merged = db.Region(top.shapes(index))
        merged.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(merged)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="write build/gds/CELL.gds for Zidra cells")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*", default=list(cells.CELLS))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    _, factory = template.new_library()
    for name in args.cells:
        try:
            layout = export(name, factory)
        except (LayoutError, KeyError) as error:
            print(f"gds: {error}", file=sys.stderr)
            return 1
        layout.write(str(out/f"{name}.gds"))
        print(f"gds: {out/name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
