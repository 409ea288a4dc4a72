import math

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
ROW_HEIGHT = 4.62
VSS_RAIL_WIDTH = 0.60
VDD_RAIL_WIDTH = 0.785
NWELL_EDGE = 2.31
GATE_LENGTH = 0.45
MIN_DEVICE_WIDTH = 0.76
MANUFACTURING_GRID = 0.005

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
WIDEST_CELL = 34.56
LUA_DISTANCE = 20.0

# the p-tap's pSD stays this far inside the sides and bottom edge (pSD.d to
# a neighbour's NMOS) and encloses its Activ by pSD.c1
TAP_PSD_INSET = 0.16
TAP_PSD_ENCLOSURE = 0.03
TAP_PSD_MIN_AREA = 0.25
# Act.a
MIN_TAP_ACTIV = 0.15
# n-tap Activ from the top edge and the sides
TAP_INSET = 0.18

# Metal1 followpins of a block, twice the VSS rail
FOLLOWPIN_WIDTH = 1.20

NMOS = "sg13g2_hv_nmos"
PMOS = "sg13g2_hv_pmos"
SPICE_NMOS = "sg13_hv_nmos"
SPICE_PMOS = "sg13_hv_pmos"

_prims = TECH.primitives


def make_canvas(
    row_height: float = ROW_HEIGHT, vss_rail: float = VSS_RAIL_WIDTH,
    vdd_rail: float = VDD_RAIL_WIDTH, nwell_edge: float | None = None,
) -> _fab.StdCellCanvas:
    """Canvas of the template; a trial may change the row and rails, and its
    NWell edge then defaults to half the row."""
    if nwell_edge is None:
        nwell_edge = NWELL_EDGE if row_height == ROW_HEIGHT else round(row_height/2, 3)
    if not (vss_rail > 0 and vdd_rail > 0 and vss_rail < nwell_edge < row_height - vdd_rail):
        raise ValueError(
            f"template: rails of {vss_rail} and {vdd_rail} um and an NWell edge at "
            f"{nwell_edge} um do not fit a {row_height} um row")
    return _fab.StdCellCanvas(
        tech=TECH,
        nmos=_prims[NMOS], nmos_min_w=MIN_DEVICE_WIDTH,
        pmos=_prims[PMOS], pmos_min_w=MIN_DEVICE_WIDTH,
        l=GATE_LENGTH,
        cell_height=row_height, cell_horplacement_grid=SITE_WIDTH,
        m1_vssrail_width=vss_rail, m1_vddrail_width=vdd_rail,
        well_edge_height=nwell_edge,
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

    The p-tap's pSD stays inside the cell's sides and bottom edge, so that it
    keeps pSD.d to the NMOS diffusion of a neighbour in the row and pSD.b to
    a tap in the row below.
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
        height = self.ac_canvas._actcont_width

        # p-tap
        psd = tap_psd(width, height)
        inset = TAP_PSD_INSET + TAP_PSD_ENCLOSURE
        layouter.add_wire(
            net=self.vss, well_net=self.pwell_net, wire=canvas._contact,
            bottom=active, bottom_enclosure="wide",
            bottom_implant=pimplant, bottom_implant_enclosure=_prp.Enclosure(TAP_PSD_ENCLOSURE),
            bottom_left=inset, bottom_bottom=inset,
            bottom_right=width - inset, bottom_top=inset + height,
        )
        layouter.add_portless(prim=pimplant, shape=psd)

        # n-tap
        top = canvas._cell_height - TAP_INSET
        layouter.add_wire(
            net=self.vdd, well_net=self.nwell_net, wire=canvas._contact,
            bottom=active, bottom_well=canvas._nwell, bottom_enclosure="wide",
            bottom_left=TAP_INSET, bottom_bottom=top - height,
            bottom_right=width - TAP_INSET, bottom_top=top,
        )
        return width


def tap_psd(width: float, activ_height: float) -> _geo.Rect:
    """pSD of the p-tap, raised above its Activ where pSD.k asks for more area."""
    left, right = TAP_PSD_INSET, width - TAP_PSD_INSET
    if right - left < 2*TAP_PSD_ENCLOSURE + MIN_TAP_ACTIV - 1e-9:
        raise ValueError(f"template: a {width} um tap leaves no room for its p-tap inside the pSD")
    top = TAP_PSD_INSET + 2*TAP_PSD_ENCLOSURE + activ_height
    top = max(top, TAP_PSD_INSET + TAP_PSD_MIN_AREA/(right - left))
    top = math.ceil(round(top/MANUFACTURING_GRID, 6))*MANUFACTURING_GRID
    return _geo.Rect(left=left, bottom=TAP_PSD_INSET, right=right, top=round(top, 3))


class Fill(StdCellT):
    """Rails, NWell and ThickGateOx only; the stock fill also draws the
    implant strips of the stock taps."""

    def __init__(self, *, fab, name: str, width: int = 1):
        super().__init__(fab=fab, name=name)
        self.set_width(width=width*fab.canvas._cell_horplacement_grid)


def new_library(
    name: str = "zidra", row_height: float = ROW_HEIGHT,
    vss_rail: float = VSS_RAIL_WIDTH, vdd_rail: float = VDD_RAIL_WIDTH,
) -> tuple[_lbry.RoutingGaugeLibrary, _fab.StdCellFactory]:
    canvas = make_canvas(row_height, vss_rail, vdd_rail)
    lib = _lbry.RoutingGaugeLibrary(name=name, tech=TECH, routinggauge=canvas.routinggauge)
    factory = _fab.StdCellFactory(
        lib=lib, cktfab=_ihp.cktfab, layoutfab=_ihp.layoutfab, canvas=canvas,
    )
    return lib, factory
