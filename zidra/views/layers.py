import klayout.db as db

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
BOUNDARY = (189, 4)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
RAILS = ("VDD", "VSS")


class PinError(Exception):
    pass


def labelled_pins(layout: db.Layout, top: db.Cell) -> dict[str, db.Region]:
    """Metal1 pin shapes by the text label that sits on them."""
    pins = db.Region(top.begin_shapes_rec(layout.layer(*METAL1_PIN)))
    pins.merge()
    found: dict[str, db.Region] = {}
    for shape in top.shapes(layout.layer(*METAL1_TEXT)).each():
        if not shape.is_text():
            continue
        try:
            name = shape.text.string
        except (RuntimeError, UnicodeDecodeError):
            raise PinError(f"{top.name}: a Metal1 label is not readable text") from None
        point = db.Point(shape.text.x, shape.text.y)
        hit = [poly for poly in pins.each() if poly.inside(point)]
        if not hit:
            raise PinError(f"{top.name}: label {name} is not on a Metal1 pin shape")
        found.setdefault(name, db.Region()).insert(hit[0])
    return found
