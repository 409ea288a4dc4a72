from c4m.flexcell import activecolumnscell as _acc
from c4m.flexcell import factory as _fab
from c4m.flexcell.cell import StdCellT
from c4m.pdk import ihpsg13g2 as _ihp
from pdkmaster.design import library as _lbry
from pdkmaster.technology import geometry as _geo
from pdkmaster.technology import property_ as _prp

TECH = _ihp.tech

SITE_NAME = "ZiSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 5.46
RAIL_WIDTH = 1.22
NWELL_EDGE = 2.73
GATE_LENGTH = 0.45
MIN_DEVICE_WIDTH = 0.76

# block routing grid, offset half a site from the row origin
TRACK_X_PITCH = 0.48
TRACK_X_OFFSET = 0.24
TRACK_Y_PITCH = 0.42
TRACK_Y_OFFSET = 0.21

# via1 landing on a Metal1 pin bar (V1.a 0.19, V1.c 0.01, V1.c1 0.05)
VIA1_SIZE = 0.19
VIA1_M1_ENCLOSURE = 0.01
VIA1_M1_ENCLOSURE_END = 0.05
M1_SPACE = 0.18

TAP_PITCH_MAX = 36.0
# pSD.c enclosure of the p-tap, kept inside the cell
TAP_INSET = 0.18
TAP_PSD_OVERHANG = 0.16
LUA_DISTANCE = 20.0

NMOS = "sg13g2_hv_nmos"
PMOS = "sg13g2_hv_pmos"
SPICE_NMOS = "sg13_hv_nmos"
SPICE_PMOS = "sg13_hv_pmos"

_prims = TECH.primitives


def make_canvas(rail_width: float = RAIL_WIDTH) -> _fab.StdCellCanvas:
    return _fab.StdCellCanvas(
        tech=TECH,
        nmos=_prims[NMOS], nmos_min_w=MIN_DEVICE_WIDTH,
        pmos=_prims[PMOS], pmos_min_w=MIN_DEVICE_WIDTH,
        l=GATE_LENGTH,
        cell_height=ROW_HEIGHT, cell_horplacement_grid=SITE_WIDTH,
        m1_vssrail_width=rail_width, m1_vddrail_width=rail_width,
        well_edge_height=NWELL_EDGE,
    )


class ZiFrame:
    """Mixin for flexcell frame cells.

    The stock frame draws a p-tap under VSS and an n-tap under VDD in every
    cell. Zidra cells keep the rails and the PMOS pSD and leave the taps to
    zi_tap, so set_width is replaced here.
    """

    def set_width(self, **args) -> float:
        width = StdCellT.set_width(self, **args)
        if self.draw_implants:
            self._draw_psd(width)
        return width

    def _draw_psd(self, width: float) -> None:
        canvas = self.canvas
        ac_canvas = self.ac_canvas
        pimplant = canvas._pimplant
        enc = canvas._min_active_pimplant_enc.first
        shape = _geo.Rect(
            left=min(0.0, 0.5*canvas._min_active_space - enc),
            right=max(width, width - 0.5*canvas._min_active_space + enc),
            bottom=canvas._well_edge_height,
            top=ac_canvas._pact_top + canvas._min_psd_enc.second,
        )
        self.layouter.add_portless(prim=pimplant, shape=shape)


class Inv(ZiFrame, _fab._Inv):
    pass


class Tie(ZiFrame, _fab._ZeroOneDecap):
    pass


class Tap(_acc.ActiveColumnsCellFrame):
    """One p-tap under VSS and one n-tap under VDD.

    Both are inset by the pSD.c enclosure, so that the p-tap's pSD stays
    within the cell's sides. Its pSD reaches below the row edge instead, so
    that taps placed corner to corner in neighbour rows overlap by at least
    pSD.a and pSD.b; flush with the edge they met at a point.
    """

    def __init__(self, *, fab, name: str, width: int = 2):
        super().__init__(fab=fab, name=name, draw_implants=False)
        self.set_width(width=width*fab.canvas._cell_horplacement_grid)

    def set_width(self, **args) -> float:
        width = StdCellT.set_width(self, **args)
        canvas = self.canvas
        layouter = self.layouter
        active = canvas._active
        pimplant = canvas._pimplant
        inset = TAP_INSET
        height = self.ac_canvas._actcont_width

        bottom = inset
        layouter.add_wire(
            net=self.vss, well_net=self.pwell_net, wire=canvas._contact,
            bottom=active, bottom_enclosure="wide",
            bottom_implant=pimplant, bottom_implant_enclosure=_prp.Enclosure(inset),
            bottom_left=inset, bottom_bottom=bottom,
            bottom_right=width - inset, bottom_top=bottom + height,
        )
        layouter.add_portless(prim=pimplant, shape=_geo.Rect(
            left=0.0, bottom=-TAP_PSD_OVERHANG, right=width, top=bottom + height + inset,
        ))

        top = canvas._cell_height - inset
        layouter.add_wire(
            net=self.vdd, well_net=self.nwell_net, wire=canvas._contact,
            bottom=active, bottom_well=canvas._nwell, bottom_enclosure="wide",
            bottom_left=inset, bottom_bottom=top - height,
            bottom_right=width - inset, bottom_top=top,
        )
        return width


class Fill(StdCellT):
    """Rails, NWell and ThickGateOx only; the stock fill also draws the
    implant strips of the stock taps."""

    def __init__(self, *, fab, name: str, width: int = 1):
        super().__init__(fab=fab, name=name)
        self.set_width(width=width*fab.canvas._cell_horplacement_grid)


def new_library(
    name: str = "zidra", rail_width: float = RAIL_WIDTH,
) -> tuple[_lbry.RoutingGaugeLibrary, _fab.StdCellFactory]:
    canvas = make_canvas(rail_width)
    lib = _lbry.RoutingGaugeLibrary(name=name, tech=TECH, routinggauge=canvas.routinggauge)
    factory = _fab.StdCellFactory(
        lib=lib, cktfab=_ihp.cktfab, layoutfab=_ihp.layoutfab, canvas=canvas,
    )
    return lib, factory
