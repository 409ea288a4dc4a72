===================
Zidra cell template
===================

Every Zidra cell is drawn on one template for 3.3 V thick-oxide devices
(sg13_hv_nmos and sg13_hv_pmos). The template fixes the site, the rails, the
wells and implants, the pin grid, the well taps and the routing grid of a
block. Its values are defined in ``zidra/template.py``, and c4m-flexcell
generates the cells on a canvas built from them. Unless a rule is given as
their source, the values below were measured from the GDS written by
``make gds`` on 2026-12-20. Heights are measured from the bottom edge of an
unflipped cell.


Site and rows
=============

.. list-table::
   :header-rows: 1
   :widths: 20 35 45

   * - Item
     - Value
     - Reason
   * - Site
     - ZiSite, 0.48 um by 4.62 um, CLASS CORE, SYMMETRY Y
     - 0.48 um is the Metal2 and Metal4 pitch of the kit's technology LEF
   * - Row height
     - 4.62 um
     - 11 horizontal routing tracks of 0.42 um; the least row on which
       flexcell's flip-flop keeps every device at 0.76 um or more (see
       `Row height and rails`_)
   * - Row orientation
     - every second row flipped
     - the rails of two cells form one rail on each row boundary

The site does not abut the kit's sg13g2_stdcell rows (CoreSite, 3.78 um
high), so kit cells and Zidra cells are never placed in the same row.


Area
====

Every cell is a whole number of sites wide. The kit's sg13g2_inv_1
(1.44 um by 3.78 um in the kit's sg13g2_stdcell LEF) is built from 1.2 V
thin-oxide devices. The nearest 3.3 V cell is inv_x1 of c4m-pdk-ihpsg13g2
0.1.3 (``stdcell3v3lib``, 2.00 um by 5.53 um, read from its layout boundary).

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um²)
     - Against sg13g2_inv_1 (5.44 um²)
     - Against c4m inv_x1 (11.06 um²)
   * - zi_inv_1
     - 3
     - 1.44
     - 6.65
     - 1.22
     - 0.60
   * - zi_tie
     - 3
     - 1.44
     - 6.65
     - 1.22
     - 0.60
   * - zi_tap
     - 2
     - 0.96
     - 4.44
     - 0.82
     - 0.40
   * - zi_fill_1
     - 1
     - 0.48
     - 2.22
     - 0.41
     - 0.20
   * - zi_fill_2
     - 2
     - 0.96
     - 4.44
     - 0.82
     - 0.40

The areas are those that signoff reported for the five cells in its run of
2026-12-20 (``zi_inv_1.area_um2=6.6528``). On the earlier 5.46 um row every
cell was 18% larger (zi_inv_1 7.86 um²).


Frame layers
============

Every cell draws the rails, NWell and ThickGateOx below. The pSD row applies
to the logic cells (zi_inv_1 and zi_tie). zi_tap draws its own pSD (see
`Well taps`_), and the fills draw none.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Layer
     - Extent
     - Rule or reason
   * - Metal1, VSS rail
     - y = 0 to 0.60 um, full cell width, inside the cell
     - see `Row height and rails`_
   * - Metal1, VDD rail
     - y = 3.835 to 4.62 um (0.785 um), full cell width, inside the cell
     - the least width that keeps the PMOS pSD clear of the flipped row's
       (see `Row height and rails`_)
   * - NWell
     - from the NWell edge at y = 2.31 um to 0.62 um above the top edge, and
       0.62 um past both sides
     - NW.c1 (NWell enclosure of thick-oxide P+Activ, 0.62 um). Abutted cells
       form one continuous NWell strip along the row.
   * - pSD
     - one box from the NWell edge at y = 2.31 um to 0.40 um above the PMOS
       gates (y = 4.465 um in zi_inv_1 and zi_tie), and 0.075 um past both
       sides
     - pSD.i1 (pSD enclosure of a thick-oxide PMOS gate, 0.40 um). The pSD of
       abutted cells overlaps.
   * - ThickGateOx
     - the whole cell and 0.27 um past the boundary on every side
     - TGO.a (ThickGateOx extension over Activ, 0.27 um). Abutted cells merge
       it.

pSD is drawn by ``ZiFrame`` in ``zidra/template.py`` and is never placed over
the NMOS half or over the n-tap (Design review of the Zidra plan, R2). In
zi_inv_1 and zi_tie the NMOS gates end at y = 1.69 um, which leaves 0.62 um
to the pSD edge against the 0.40 um of pSD.j1.

The PMOS pSD ends 0.40 um above the PMOS Activ, and the canvas places that
Activ from the inner edge of the VDD rail. Its top therefore lies 0.63 um
above the rail's inner edge whatever the row height, and the VDD rail must
be at least 0.785 um wide for the pSD of two flipped rows to merge cleanly
(see `Row height and rails`_).


Devices
=======

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Value
     - Rule or reason
   * - Gate length
     - 0.45 um on every device
     - Gat.a3, the minimum for 3.3 V NMOS. The PMOS use the same length,
       which is above their Gat.a4 minimum of 0.40 um.
   * - Minimum device width
     - 0.76 um
     - least width that the canvas places, for NMOS and PMOS
   * - Device width in zi_inv_1 and zi_tie
     - NMOS 1.32 um, PMOS 1.135 um
     - largest single-finger width that the generator places on this row;
       a wider device is drawn as parallel fingers

The one device allowed a longer gate is the MOS capacitor of zi_setdet_1,
about 4 um long in a few fingers. At 0.45 um the 16 um² capacitor would
need 27 fingers and about 22 um of row, with about nine times the overlap
capacitance (design review of the template change, U5). It is drawn with
klayout.db, and the datasheet of zi_setdet_1 states it. The cell is not
built yet.


Row height and rails
====================

The row height and the two rail widths were chosen by a trial,
``zidra.study.rail_width``, that generates the five cells on each candidate
frame and runs them through signoff's drc check (the kit's KLayout DRC on
each cell, placed between taps) and its abutment check. On rows of 4.62 um
and below it also generates flexcell's stock flip-flop on the same canvas as
a study cell, outside the library, and runs the kit's DRC on it. The trial's
output is committed as ``doc/reports/rail_width.jsonl``.

The trial was run on 2026-12-20 as run rails-r3::

   PYTHONPATH=. python -m zidra.study.rail_width --runs /tmp/zidra-runs/rails-r3 \
       5.46/1.22/1.22 5.46/0.60/0.785 4.62/0.60/0.60 4.62/0.60/0.785 4.20/0.60/0.785

Every frame generated. The NWell edge lies at half the row height. The
device widths are those of zi_inv_1 and the least of the flip-flop's 12
NMOS and 12 PMOS, measured from the gates in the GDS.

.. list-table::
   :header-rows: 1
   :widths: 9 9 9 11 11 10 11 14 16

   * - Row (um)
     - VSS rail (um)
     - VDD rail (um)
     - zi_inv_1 NMOS, PMOS (um)
     - Five cells, DRC
     - Abutment
     - Flip-flop DRC
     - Flip-flop least NMOS, PMOS (um)
     - Rules reported
   * - 5.46
     - 1.22
     - 1.22
     - 1.12, 1.12
     - pass
     - pass
     - not tried
     -
     - none (the first template)
   * - 5.46
     - 0.60
     - 0.785
     - 1.74, 1.555
     - pass
     - pass
     - not tried
     -
     - none
   * - 4.62
     - 0.60
     - 0.60
     - 1.32, 1.32
     - pass
     - fail
     - pass
     - 0.76, 0.76
     - pSD.a at the VDD boundary of two flipped rows
   * - 4.62
     - 0.60
     - 0.785
     - 1.32, 1.135
     - pass
     - pass
     - pass
     - 0.76, 0.76
     - none (the template)
   * - 4.20
     - 0.60
     - 0.785
     - 1.11, 0.925
     - pass
     - pass
     - fail
     - 0.76, 0.605
     - flip-flop: Gat.b1, Gat.d, Gat.f, Cnt.e, Cnt.j, M1.b and M1.e

The 4.62 um row is taken. It keeps every device of the flip-flop at the
0.76 um minimum, and it is 15% lower than the first template's row. At
4.20 um the five cells still pass, but the flip-flop's PMOS falls to
0.605 um and its layout breaks seven rules, so a flip-flop and the key cell
could not be drawn on it.

The flip-flop is generated on the Zidra frame, with its wells tied by
zi_tap, as every library cell is. On flexcell's own frame, which draws a
p-tap under VSS with pSD up to y = 0.585 um, the same flip-flop failed the
kit's DRC at 4.62 um (pSD.i and pSD.i1 among others) in an earlier run of
the study, rails-study, because that pSD covers the lower end of its NMOS
gates.

Two causes held the rails of the first template at 1.22 um, and both are
cured in this template:

- The p-tap pSD of the first zi_tap ran the full cell width and past the
  bottom edge. Once the VSS rail narrowed, the generator started the NMOS
  source diffusion lower in the cell, and the tap's pSD came within pSD.d
  (0.18 um) of a neighbour's NMOS diffusion. The kit asks only 0.03 um of
  pSD around P+Activ in PWell (pSD.c1). The 0.18 um of pSD.c applies in
  NWell. zi_tap now keeps its pSD 0.16 um inside both sides and the bottom
  edge (see `Well taps`_).
- The PMOS pSD ends 0.63 um above the inner edge of the VDD rail (see
  `Frame layers`_). With a narrower VDD rail the pSD of the flipped row
  above comes within pSD.a or pSD.b of it.


Pins
====

Signal pins are vertical Metal1 bars. Metal2 and the layers above are left
free for routing, with two exceptions. zi_dicetspc_1's internal wiring
runs in Metal2 and Metal3 and is marked as an obstruction in the LEF (see
the zi_dicetspc_1 circuit document, Layout). zi_puf_1 carries a grounded
Metal2 shield and an EN line in Metal2 and Metal3, and its LEF blocks both
layers over the shield's rectangle (see the zi_puf_1 circuit document,
Layout). Every signal pin must hold a Via1
landing centred on a vertical routing track at x = 0.24 + k × 0.48 um from
the cell origin.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Item
     - Value
     - Rule
   * - Via1
     - 0.19 um by 0.19 um
     - V1.a
   * - Metal1 enclosure of Via1, sides
     - 0.01 um
     - V1.c
   * - Metal1 enclosure of Via1, ends
     - 0.05 um
     - V1.c1
   * - Landing on the bar
     - 0.21 um wide, 0.29 um high
     - sum of the above

The GDS writer (``zidra/views/gds.py``) checks each signal bar that the
generator draws. Where a bar holds no landing, the writer widens it towards
the nearest track at which the widened bar keeps 0.18 um from all other
Metal1 in the cell (M1.b) and stays at least 0.09 um (half of M1.b) inside
both cell sides, so that pins of abutted cells also keep M1.b. If no track
qualifies, the writer stops with an error.

The pins of zi_inv_1 are listed below. Both bars span y = 0.82 to 3.615 um,
0.22 um from each rail (M1.e). The HI and LO pins of zi_tie have the same
bars as A and Y.

.. list-table::
   :header-rows: 1

   * - Pin
     - Bar from the generator (x, um)
     - Bar in the GDS (x, um)
     - Track (x, um)
   * - A
     - 0.15 to 0.36
     - 0.135 to 0.36
     - 0.24
   * - Y
     - 0.98 to 1.19
     - 0.98 to 1.305
     - 1.20


Well taps
=========

Logic cells and fills contain no tap. The flexcell frame draws a tap under
each rail of every cell, and ``ZiFrame`` in ``zidra/template.py`` leaves
those taps out. All well and substrate ties are in zi_tap, which is two sites
wide. On one site the p-tap Activ would be 0.10 um wide once its pSD keeps
inside the cell, far below the Act.d minimum area of 0.122 um².

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Shape
     - Geometry in zi_tap
     - Rule or reason
   * - p-tap Activ
     - 0.58 um by 0.30 um, 0.19 um from the bottom edge and from both
       sides, under VSS
     - pSD.c1 (pSD enclosure of P+Activ in PWell, 0.03 um) inside the pSD
   * - p-tap pSD
     - 0.64 um by 0.395 um (0.253 um²), 0.16 um inside both sides and the
       bottom edge
     - pSD.d to a neighbour's NMOS diffusion, pSD.b (0.31 um) to the tap of
       the flipped row below, and pSD.k (0.25 um²), for which it reaches
       0.035 um higher than its Activ alone asks
   * - n-tap Activ
     - 0.60 um by 0.30 um, 0.18 um from the top edge and from both sides,
       under VDD, in NWell, no pSD
     - NWell tie to VDD that LU.a counts

Two taps placed corner to corner in neighbouring rows keep their pSD
0.32 um apart, above pSD.b. LVS treats ntap1 and ptap1 as wires, so the
schematic of zi_tap contains no devices.


Block rules
===========

A block that places Zidra cells keeps to the rules below. The routed block
zidra_core keeps to them (``doc/block.rst``).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Reason
   * - at most 36 um between zi_tap cells in a row
     - LU.a (20 um from any P+Activ in NWell to an NWell tie), with margin
       for the width of the tap
   * - a zi_tap at both ends of every row, and the inner pitch in boundary
       rows too
     - LU.a at the row ends. At a shorter boundary-row pitch the wide cells
       do not fit between taps.
   * - widest cell 34.56 um (72 sites)
     - fits in the 35.04 um between two zi_tap cells 36 um apart. The LEF
       writer refuses a wider cell. The widest cell today is zi_dicetspc_1,
       34.56 um, exactly the limit.
   * - Metal1 followpins 1.20 um wide on both VDD and VSS
     - OpenROAD gives both nets one followpins width. At 1.20 um the VSS
       stripe covers exactly the merged VSS rail of two rows, and the VDD
       stripe lies inside the 1.57 um merged VDD rail. A stripe 0.01 um
       wider comes 0.215 um from the pin bars of zi_inv_1, under M1.e
       (0.22 um).

A logic cell placed alone has no NWell tie, and the kit's DRC reports LU.a on
it. Signoff therefore checks each row cell placed between two zi_tap cells
(``tap = "zi_tap"`` in ``signoff/zidra.toml``).


Block routing grid
==================

A block is routed on a track grid that matches the site. The platform's
``make_tracks.tcl`` puts Metal2 on a 0.42 um pitch and Metal3 on 0.48 um, so
the block overlay replaces it with the grid below on Metal1 to Metal5
(Design review of the Zidra plan, R7).

.. list-table::
   :header-rows: 1

   * - Tracks
     - Pitch
     - Offset
     - Layers routed on them
   * - x (vertical)
     - 0.48 um
     - 0.24 um from the site origin
     - Metal2, Metal4
   * - y (horizontal)
     - 0.42 um
     - 0.21 um from the row origin
     - Metal1, Metal3, Metal5
