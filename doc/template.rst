===================
Zidra cell template
===================

Every Zidra cell is drawn on one template for 3.3 V thick-oxide devices
(sg13_hv_nmos and sg13_hv_pmos). The template fixes the site, the rails, the
wells and implants, the pin grid, the well taps and the routing grid of a
block. Its values are defined in ``zidra/template.py``, and c4m-flexcell
generates the cells on a canvas built from them. Unless a rule is given as
their source, the values below were measured from the GDS written by
``make gds`` on 2026-12-19. Heights are measured from the bottom edge of an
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
     - ZiSite, 0.48 um by 5.46 um, CLASS CORE, SYMMETRY Y
     - 0.48 um is the Metal2 and Metal4 pitch of the kit's technology LEF
   * - Row height
     - 5.46 um
     - 13 horizontal routing tracks of 0.42 um
   * - Row orientation
     - every second row flipped
     - the rails of two cells form one rail on each row boundary

The site does not abut the kit's sg13g2_stdcell rows (CoreSite, 3.78 um
high), so kit cells and Zidra cells are never placed in the same row.

Every cell is a whole number of sites wide.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Width (um)
     - Area (um²)
   * - zi_inv_1
     - 3
     - 1.44
     - 7.86
   * - zi_tie
     - 3
     - 1.44
     - 7.86
   * - zi_tap
     - 2
     - 0.96
     - 5.24
   * - zi_fill_1
     - 1
     - 0.48
     - 2.62
   * - zi_fill_2
     - 2
     - 0.96
     - 5.24

The kit's sg13g2_inv_1, built from 1.2 V LV devices, measures 1.44 um by
3.78 um (5.44 um²), so zi_inv_1 has the same width and about 44 % more area.


Frame layers
============

Every cell draws the rails, NWell and ThickGateOx below. The pSD row applies
to the logic cells (zi_inv_1 and zi_tie) and is not drawn in zi_tap or the
fills.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Layer
     - Extent
     - Rule or reason
   * - Metal1, VSS rail
     - y = 0 to 1.22 um, full cell width, inside the cell
     - rail width from the trial in `Rail width`_
   * - Metal1, VDD rail
     - y = 4.24 to 5.46 um, full cell width, inside the cell
     - as for VSS
   * - NWell
     - from the NWell edge at y = 2.73 um to 0.62 um above the top edge, and
       0.62 um past both sides
     - NW.c1 (NWell enclosure of thick-oxide P+Activ, 0.62 um). Abutted cells
       form one continuous NWell strip along the row.
   * - pSD
     - from the NWell edge at y = 2.73 um to 0.40 um above the PMOS gates
       (y = 4.87 um in zi_inv_1 and zi_tie), and 0.075 um past both sides
     - pSD.i1 (pSD enclosure of a thick-oxide PMOS gate, 0.40 um). The pSD of
       abutted cells overlaps.
   * - ThickGateOx
     - the whole cell and 0.27 um past the boundary on every side
     - TGO.a (ThickGateOx extension over Activ, 0.27 um). Abutted cells merge
       it.

pSD is drawn by ``ZiFrame`` in ``zidra/template.py`` and is never placed over
the NMOS half or over the n-tap (Design review of the Zidra plan, R2). The
only other pSD in the library covers the p-tap of zi_tap (see `Well taps`_). In
zi_inv_1 and zi_tie the NMOS gates end at y = 2.11 um, which leaves 0.62 um
to the pSD edge against the 0.40 um of pSD.j1.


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
     - 1.12 um, NMOS and PMOS
     - largest width that the generator places at this row height


Rail width
==========

The rails are 1.22 um wide. The width was chosen by a trial that generated
all five cells at each candidate width and ran them through signoff's drc
check (the kit's KLayout DRC on each cell, placed between taps) and its
abutment check. The trial was run on 2026-12-19 with the command below, and
its output is committed as ``doc/reports/rail_width.jsonl``::

   PYTHONPATH=. python -m zidra.study.rail_width --runs /tmp/zidra-runs/rails2 0.44 0.60 0.80 1.00 1.22

All five widths generated. Only 1.22 um passed both checks.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 60

   * - Rail width (um)
     - DRC
     - Abutment
     - Rules reported
   * - 0.44
     - fail
     - fail
     - DRC: pSD.d in zi_inv_1 and zi_tie. Abutment: pSD.d, pSD.j, pSD.j1,
       pSD.e, pSD.f, Gat.b and Cnt.g1.
   * - 0.60
     - fail
     - fail
     - DRC: pSD.d in zi_inv_1 and zi_tie. Abutment: pSD.a, pSD.d, pSD.j and
       pSD.j1.
   * - 0.80
     - fail
     - fail
     - DRC: pSD.d in zi_inv_1 and zi_tie. Abutment: pSD.d.
   * - 1.00
     - fail
     - fail
     - DRC: pSD.d in zi_inv_1 and zi_tie. Abutment: pSD.d.
   * - 1.22
     - pass
     - pass
     - none

A narrower rail lets the generator start the NMOS source diffusion lower in
the cell. That diffusion then comes within pSD.d (0.18 um) of the p-tap pSD
of the neighbouring zi_tap, and at 0.60 um and below, the NMOS gates also come
within pSD.j and pSD.j1 of that pSD. At 0.60 um the abutment check reported
pSD.a at the VDD row boundary as well.


Pins
====

Signal pins are vertical Metal1 bars. Metal2 and the layers above are left
free for routing, and no cell draws them. Every signal pin must hold a Via1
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

The pins of zi_inv_1 are listed below. Both bars span y = 1.44 to 4.02 um.
The HI and LO pins of zi_tie have the same bars as A and Y.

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


Block routing grid
==================

A block is routed on a track grid that matches the site. The platform's
``make_tracks.tcl`` puts Metal2 on a 0.42 um pitch and Metal3 on 0.48 um, so
the block overlay replaces it with the grid below on Metal1 to Metal5
(Design review of the Zidra plan, R7). The block is not built
yet, and the overlay is held by the pending row zidra:routed.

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


Well taps
=========

Logic cells and fills contain no tap. The flexcell frame draws a tap under
each rail of every cell, and ``ZiFrame`` in ``zidra/template.py`` leaves
those taps out. All well and substrate ties are in zi_tap, which is two sites
wide. On one site the p-tap Activ would be 0.30 um by 0.30 um (0.090 um²),
below the Act.d minimum area of 0.122 um².

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Shape
     - Geometry in zi_tap
     - Rule or reason
   * - p-tap Activ
     - 0.60 um by 0.30 um, 0.18 um from the bottom edge and from both sides,
       under VSS
     - pSD.c (pSD enclosure of P+Activ, 0.18 um) inside the cell width
   * - p-tap pSD
     - full cell width, from 0.16 um below the bottom edge to y = 0.66 um
     - overlap with a tap in the neighbouring row (below)
   * - n-tap Activ
     - 0.60 um by 0.30 um, 0.18 um from the top edge and from both sides,
       under VDD, in NWell, no pSD
     - NWell tie to VDD that LU.a counts

The p-tap pSD reaches 0.16 um below the row edge so that two taps placed
corner to corner in neighbouring rows overlap by at least pSD.a and pSD.b
(0.31 um). Drawn flush with the edge, the two implants met at a single point,
which the abutment check reported as pSD.a and pSD.b. LVS treats ntap1 and
ptap1 as wires, so the schematic of zi_tap contains no devices.

Taps are placed in a block by the rules below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Rule
     - Reason
   * - at most 36 um between zi_tap cells in a row
     - LU.a (20 um from any P+Activ in NWell to an NWell tie), with margin
       for the width of the tap
   * - a zi_tap at both ends of every row
     - LU.a at the row ends

A logic cell placed alone has no NWell tie, and the kit's DRC reports LU.a on
it. Signoff therefore checks each row cell placed between two zi_tap cells
(``tap = "zi_tap"`` in ``signoff/zidra.toml``).
