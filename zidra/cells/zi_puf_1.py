from dataclasses import dataclass

import klayout.db as db

from zidra.template import ROW_HEIGHT
from zidra.views.gds import LayoutError

PINS = {"EN": "EN", "Q": "Q", "VDD": "VDD", "VSS": "VSS"}
FUNCTION = {}

# drawn with klayout.db on the template's frame: the cross-coupling crosses the centre line twice
# in poly, which flexcell's column placer can't draw. the P half is drawn and mirrored about the
# centre line, and the equaliser's gate on that line is drawn once. dimensions in um
ACTIV, GATPOLY, CONT, METAL1, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, THICK_OXIDE, BOUNDARY = (31, 0), (44, 0), (189, 4)
METAL1_PIN, METAL1_TEXT = (8, 2), (8, 25)

WIDTH = 13.44
CENTRE = 6.35
LEFT = 0.105

# devices: gate, contacted end and shared source or drain lengths, Act.b between groups
GATE = 0.45
OUTER = 0.34
SHARED = 0.38
DEVICE_GAP = 0.21
CONTACT = 0.16
CONTACT_TO_GATE = 0.11
ACTIV_ENCLOSURE = 0.07
POLY_END = 0.18
POLY_SPACE = 0.20
POLY_ENCLOSURE = 0.07
M1_WIDTH = 0.16
M1_END = 0.05
VIA = 0.19
INVERTER = OUTER + GATE + OUTER

NMOS_BOTTOM, PMOS_TOP = 0.37, 4.065
NARROW = 0.76
WIDE_NMOS, WIDE_PMOS = 1.32, 1.135

# contact bottom edges; the supply contacts sit inside the rails
VSS_CONTACT, VDD_CONTACT = 0.44, 3.835
NARROW_CONTACTS = ((0.87,), (3.375,))
WIDE_CONTACTS = ((0.995, 1.335), (3.03, 3.37))

# middle band: inverter inputs and the nodes' wires in Metal1, the cross-coupling in poly,
# and EN's gate contacts joined in Metal2
N_CROSS, P_CROSS, WIRE, ENABLE = 1.43, 1.91, 2.45, 3.0
CROSS_HEIGHT = 0.30
ENABLE_PAD = (0.29, 0.32)
# trims, set from the extraction: the P branch lies nearer EN and the NWell, so EN's pad on N's side
# reaches down toward N's wire, which evens the coupling from EN, and P's wire widens downward,
# which evens the totals
TRIM_EN_N, TRIM_P_WIRE = 0.035, 0.155

# Metal2 and Metal3. The plate keeps half of M2.e (0.24 um beside a line wider than 0.39 um over a run
# of more than 1.0 um) inside the row's top and bottom edges, so that the plates of two cells facing
# each other across a shared rail lie 0.24 um apart
METAL_WIDTH = 0.20
METAL_END = 0.05
SLOT_SPACE = 0.25
WIDE_SPACE = 0.24
EDGE_INSET = WIDE_SPACE/2
SHIELD_MARGIN = 0.10
GROUND_VIA_PITCH = 0.83
METAL3_LEFT = 0.20
ENABLE_PIN = (13.095, 13.305)
ENABLE_PIN_VIA = (13.20, 2.40)
ENABLE_DROP_X = 13.15

# frame, as the template's cells draw it
VSS_RAIL_TOP = 0.60
VDD_RAIL_BOTTOM = 3.835
STRAP_BOTTOM = 0.82
NWELL_EDGE = 2.31
PSD_TOP = 4.465
PSD_OVERHANG = 0.075
NWELL_OVERHANG = 0.62
OXIDE_OVERHANG = 0.27


@dataclass(frozen=True)
class Inverter:
    left: float
    output: str
    wide: bool = False

    @property
    def gate(self) -> float:
        return self.left + OUTER

    @property
    def strap(self) -> float:
        return self.left + ACTIV_ENCLOSURE


# P's chain from the cell's left end: Q, p2, p1, each input wired to the next inverter's output
CHAIN = tuple(Inverter(LEFT + index*(INVERTER + DEVICE_GAP), output, wide=index == 0)
              for index, output in enumerate(("Q", "p2", "p1")))
PAIR_LEFT = LEFT + len(CHAIN)*(INVERTER + DEVICE_GAP)
# the pair's left half: sd-5 | gate -4 (EN) | sd-3 | gate -2 (N) | sd-1 | gate 0 (equaliser)
GATE_4 = PAIR_LEFT + OUTER
GATE_2 = GATE_4 + GATE + SHARED
NODE = GATE_2 + GATE + CONTACT_TO_GATE
MIRRORED = {"P": "N", "p1": "n1", "p2": "n2", "Q": "qdummy"}


class Drawing:
    def __init__(self):
        self.boxes: list[tuple[tuple[int, int], tuple[float, float, float, float]]] = []
        self.labels: list[tuple[tuple[int, int], str, float, float]] = []

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, (left, bottom, right, top)))

    def label(self, layer, name, x, y):
        self.labels.append((layer, name, x, y))

    def mirrored(self) -> "Drawing":
        other = Drawing()
        for layer, (left, bottom, right, top) in self.boxes:
            other.box(layer, 2*CENTRE - right, bottom, 2*CENTRE - left, top)
        for layer, name, x, y in self.labels:
            other.label(layer, MIRRORED.get(name, name), 2*CENTRE - x, y)
        return other

    def contact(self, x, bottom):
        self.box(CONT, x, bottom, x + CONTACT, bottom + CONTACT)

    def poly_contact(self, centre, y):
        """A contact on poly with its Metal1 landing capped above and below."""
        half = CONTACT/2
        self.box(CONT, centre - half, y - half, centre + half, y + half)
        self.box(METAL1, centre - half, y - half - M1_END, centre + half, y + half + M1_END)

    def strap(self, x, wide=False):
        """Drain contacts of an NMOS and a PMOS joined by a Metal1 column."""
        n_contacts, p_contacts = WIDE_CONTACTS if wide else NARROW_CONTACTS
        for bottom in n_contacts + p_contacts:
            self.contact(x, bottom)
        self.box(METAL1, x, n_contacts[0] - M1_END, x + CONTACT, p_contacts[-1] + CONTACT + M1_END)

    def activ(self, left, right, wide=False):
        n_height, p_height = (WIDE_NMOS, WIDE_PMOS) if wide else (NARROW, NARROW)
        self.box(ACTIV, left, NMOS_BOTTOM, right, NMOS_BOTTOM + n_height)
        self.box(ACTIV, left, PMOS_TOP - p_height, right, PMOS_TOP)

    def gate_line(self, left, bottom=NMOS_BOTTOM - POLY_END):
        self.box(GATPOLY, left, bottom, left + GATE, PMOS_TOP + POLY_END)

    def wire(self, left, right, y):
        self.box(METAL1, left, y - M1_WIDTH/2, right, y + M1_WIDTH/2)

    def enable_contact(self, centre):
        """EN's contact on a gate and a Via1 up to EN's Metal2."""
        half = CONTACT/2
        self.box(CONT, centre - half, ENABLE - half, centre + half, ENABLE + half)
        width, height = ENABLE_PAD
        self.box(METAL1, centre - width/2, ENABLE - height/2, centre + width/2, ENABLE + height/2)
        self.box(VIA1, centre - VIA/2, ENABLE - VIA/2, centre + VIA/2, ENABLE + VIA/2)


def half() -> Drawing:
    drawing = Drawing()

    # chain: each input wire runs right to the strap of its driver
    drivers = [inverter.strap + CONTACT for inverter in CHAIN[1:]] + [NODE + CONTACT]
    for inverter, driver in zip(CHAIN, drivers):
        drawing.activ(inverter.left, inverter.left + INVERTER, wide=inverter.wide)
        drawing.strap(inverter.strap, wide=inverter.wide)
        drawing.gate_line(inverter.gate)
        supply = inverter.gate + GATE + CONTACT_TO_GATE
        drawing.contact(supply, VSS_CONTACT)
        drawing.contact(supply, VDD_CONTACT)
        centre = inverter.gate + GATE/2
        drawing.poly_contact(centre, WIRE)
        drawing.wire(centre - CONTACT/2, driver, WIRE)

    # pair: the NMOS stop short of the centre line; the PMOS run through the equaliser
    drawing.box(ACTIV, PAIR_LEFT, NMOS_BOTTOM, NODE + CONTACT + ACTIV_ENCLOSURE, NMOS_BOTTOM + NARROW)
    drawing.box(ACTIV, PAIR_LEFT, PMOS_TOP - NARROW, CENTRE, PMOS_TOP)

    # sd-5: MP1's drain on P above, MN3a's source on VSS below
    outer = PAIR_LEFT + ACTIV_ENCLOSURE
    drawing.contact(outer, NARROW_CONTACTS[1][0])
    drawing.box(METAL1, outer, WIRE - M1_WIDTH/2, outer + CONTACT, NARROW_CONTACTS[1][0] + CONTACT + M1_END)
    drawing.contact(outer, VSS_CONTACT)

    # gate -4: MP1 and MN3a on EN
    drawing.gate_line(GATE_4)
    drawing.enable_contact(GATE_4 + GATE/2)

    # sd-3: VDD above, the tail below without a contact
    drawing.contact(GATE_4 + GATE + CONTACT_TO_GATE, VDD_CONTACT)

    # gate -2: MP4 and MN1 on N; sd-1: P
    drawing.gate_line(GATE_2)
    drawing.strap(NODE)
    return drawing


def centre() -> Drawing:
    drawing = Drawing()

    # gate 0: the equaliser MP3
    drawing.gate_line(CENTRE - GATE/2, bottom=ENABLE - CONTACT/2 - POLY_ENCLOSURE)
    drawing.enable_contact(CENTRE)

    # cross-coupling: gate -2's branch reaches N's strap at N_CROSS, gate 2's reaches P's at P_CROSS
    reach = GATE_2 + GATE + POLY_SPACE + POLY_ENCLOSURE + CONTACT/2
    far = 2*CENTRE - GATE_2
    for y, start, end, tip in ((N_CROSS, GATE_2, far - GATE - POLY_SPACE, 2*CENTRE - reach),
                               (P_CROSS, GATE_2 + GATE + POLY_SPACE, far, reach)):
        drawing.box(GATPOLY, start, y - CROSS_HEIGHT/2, end, y + CROSS_HEIGHT/2)
        drawing.poly_contact(tip, y)
    drawing.box(METAL1, NODE, P_CROSS - CONTACT/2 - M1_END, reach, P_CROSS + CONTACT/2 + M1_END)
    drawing.box(METAL1, 2*CENTRE - reach, N_CROSS - CONTACT/2 - M1_END, 2*CENTRE - NODE,
                N_CROSS + CONTACT/2 + M1_END)
    for box in trims():
        drawing.box(METAL1, box.left, box.bottom, box.right, box.top)
    drawing.label(GATPOLY, "P", CENTRE, P_CROSS)
    drawing.label(GATPOLY, "N", CENTRE, N_CROSS)

    # EN: Metal2 over the three gate contacts, up to Metal3 over gates -2 and 2, down at the right end
    width, _ = ENABLE_PAD
    line = (GATE_4 + GATE/2 - width/2, 2*CENTRE - GATE_4 - GATE/2 + width/2)
    drawing.box(METAL2, line[0], ENABLE - METAL_WIDTH/2, line[1], ENABLE + METAL_WIDTH/2)
    for x in (GATE_2 + GATE/2, 2*CENTRE - GATE_2 - GATE/2, ENABLE_DROP_X):
        drawing.box(VIA2, x - VIA/2, ENABLE - VIA/2, x + VIA/2, ENABLE + VIA/2)
    drawing.box(METAL3, METAL3_LEFT, ENABLE - METAL_WIDTH/2, ENABLE_DROP_X + VIA/2 + METAL_END,
                ENABLE + METAL_WIDTH/2)
    pin_x, pin_y = ENABLE_PIN_VIA
    drawing.box(METAL2, ENABLE_DROP_X - VIA/2 - 0.01, pin_y - VIA/2 - METAL_END, ENABLE_PIN[1],
                ENABLE + VIA/2 + METAL_END)
    drawing.box(VIA1, pin_x - VIA/2, pin_y - VIA/2, pin_x + VIA/2, pin_y + VIA/2)
    drawing.box(METAL1, ENABLE_PIN[0], STRAP_BOTTOM, ENABLE_PIN[1], NARROW_CONTACTS[1][0] + CONTACT + M1_END)
    return drawing


def trims() -> list[db.DBox]:
    """The Metal1 that breaks the mirror on purpose, to even P's and N's capacitance."""
    pad = 2*CENTRE - GATE_4 - GATE/2
    width, height = ENABLE_PAD
    return [db.DBox(pad - width/2, ENABLE - height/2 - TRIM_EN_N, pad + width/2, ENABLE - height/2),
            db.DBox(GATE_4 + GATE, WIRE - M1_WIDTH/2 - TRIM_P_WIRE, NODE, WIRE - M1_WIDTH/2)]


def shield() -> tuple[db.DBox, db.DBox]:
    """The grounded Metal2 plate over P, N and the first inverters, and its slot for EN's line."""
    left = CHAIN[-1].left - SHIELD_MARGIN
    plate = db.DBox(left, EDGE_INSET, 2*CENTRE - left, ROW_HEIGHT - EDGE_INSET)
    width, _ = ENABLE_PAD
    reach = CENTRE - (GATE_4 + GATE/2 - width/2) + SLOT_SPACE
    slot = db.DBox(CENTRE - reach, ENABLE - METAL_WIDTH/2 - SLOT_SPACE,
                   CENTRE + reach, ENABLE + METAL_WIDTH/2 + SLOT_SPACE)
    return plate, slot


def obstruction() -> dict[str, list[db.DBox]]:
    """Metal2 and Metal3 that the router must keep off, beyond what is drawn."""
    plate, _ = shield()
    return {"Metal2": [plate], "Metal3": [plate]}


def layout(factory=None) -> db.Layout:
    result = db.Layout()
    result.dbu = 0.001
    top = result.create_cell("zi_puf_1")
    drawing = half()
    parts = (drawing, drawing.mirrored(), centre())

    def insert(layer, box):
        top.shapes(result.layer(*layer)).insert(box)

    for part in parts:
        for layer, (left, bottom, right, top_) in part.boxes:
            insert(layer, db.DBox(left, bottom, right, top_))

    # shield, grounded through Via1 on the VSS rail
    plate, slot = shield()
    region = db.Region(plate.to_itype(result.dbu)) - db.Region(slot.to_itype(result.dbu))
    top.shapes(result.layer(*METAL2)).insert(region)
    count = int((plate.width() - VIA)/GROUND_VIA_PITCH) + 1
    first = CENTRE - (count - 1)*GROUND_VIA_PITCH/2
    for index in range(count):
        x = first + index*GROUND_VIA_PITCH
        insert(VIA1, db.DBox(x - VIA/2, VSS_RAIL_TOP/2 - VIA/2, x + VIA/2, VSS_RAIL_TOP/2 + VIA/2))

    # frame
    insert(METAL1, db.DBox(0, 0, WIDTH, VSS_RAIL_TOP))
    insert(METAL1, db.DBox(0, VDD_RAIL_BOTTOM, WIDTH, ROW_HEIGHT))
    insert(PSD, db.DBox(-PSD_OVERHANG, NWELL_EDGE, WIDTH + PSD_OVERHANG, PSD_TOP))
    insert(NWELL, db.DBox(-NWELL_OVERHANG, NWELL_EDGE, WIDTH + NWELL_OVERHANG, ROW_HEIGHT + NWELL_OVERHANG))
    insert(THICK_OXIDE, db.DBox(-OXIDE_OVERHANG, -OXIDE_OVERHANG, WIDTH + OXIDE_OVERHANG,
                                ROW_HEIGHT + OXIDE_OVERHANG))
    insert(BOUNDARY, db.DBox(0, 0, WIDTH, ROW_HEIGHT))

    # pins: the Metal1 shape under each label
    metal1 = db.Region(top.shapes(result.layer(*METAL1)))
    metal1.merge()
    for name, x, y in (("VSS", WIDTH/2, VSS_RAIL_TOP/2), ("VDD", WIDTH/2, (VDD_RAIL_BOTTOM + ROW_HEIGHT)/2),
                       ("Q", CHAIN[0].strap + CONTACT/2, WIRE), ("EN", sum(ENABLE_PIN)/2, WIRE)):
        point = db.DPoint(x, y).to_itype(result.dbu)
        shape = [polygon for polygon in metal1.each() if polygon.inside(point)]
        if len(shape) != 1:
            raise LayoutError(f"zi_puf_1: no Metal1 under the {name} label")
        top.shapes(result.layer(*METAL1_PIN)).insert(shape[0])
        insert(METAL1_TEXT, db.DText(name, x, y))

    for layer in (METAL1, METAL2, GATPOLY, ACTIV):
        merged = db.Region(top.shapes(result.layer(*layer)))
        merged.merge()
        top.shapes(result.layer(*layer)).clear()
        top.shapes(result.layer(*layer)).insert(merged)

    # P and N are labelled on their poly, which Magic reads as a net name
    for part in parts:
        for layer, name, x, y in part.labels:
            insert(layer, db.DText(name, x, y))
    return result
