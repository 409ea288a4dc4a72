=================
zidra_core block
=================

zidra_core is the library's first placed and routed block. It holds the
central cells as a security domain would use them: a 16-bit key register of
zi_dicetspc_1 on its own clock, a 16-bit PUF array of zi_puf_1 with one
enable, and one each of zi_tie and zi_inv_1, with zi_tap, zi_fill_1 and
zi_fill_2 added by the flow. Every row cell of the library is used, and the
block grows with every later cell. OpenROAD-flow-scripts places and routes
it on the ihp-sg13g2 platform, the kit's fill scripts fill it, and signoff's
routed check judges the filled layout.

.. figure:: block.png

   The routed block before fill, written by ``python -m zidra.views.picture
   build/block/6_final.gds doc/block.png --width 1400 --height 780`` from
   run block-r2.


Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 66

   * - Port
     - Direction
     - Width
     - Function
   * - KEY_CLK
     - input
     - 1
     - clock of the key register. A rising edge loads KEY_D, and a falling
       edge of any slew up to the Liberty's max_transition keeps the key. It
       is held low except during a load, so that the bits stay in their
       hardened phase
   * - KEY_D[15:0]
     - input
     - 16
     - key loaded on a rising edge of KEY_CLK
   * - KEY_Q[15:0]
     - output
     - 16
     - stored key
   * - PUF_EN
     - input
     - 1
     - enable of the 16 PUF bits; every PUF_Q is 0 while it is low, and each
       bit settles to its own value after it rises
   * - PUF_Q[15:0]
     - output
     - 16
     - PUF response, valid within puf_resolution_time (1 ns at tt) and the
       output chain after PUF_EN rises. At ss the slowest of 200 samples
       took 1.31 ns (run puf-stability-r2), and at fs_3v0_125 and
       sf_3v0_125 samples also take longer than 1 ns (no project run has
       measured these two corners).
   * - PROBE_A
     - input
     - 1
     - input of the zi_inv_1 instance probe
   * - PROBE_Y
     - output
     - 1
     - complement of PROBE_A
   * - REV[1:0]
     - output
     - 2
     - block revision 1, REV[0] from the HI output and REV[1] from the LO
       output of the zi_tie instance revision
   * - VDD, VSS
     - supply
     -
     - 3.3 V and ground, on Metal4 straps over the tap columns


Netlist and flow
================

``block/zidra_core.v`` instantiates the cells by name (key_0 to key_15,
puf_0 to puf_15, revision, probe). ABC cannot map a library of two logic
cells, so the netlist reaches ORFS through SYNTH_NETLIST_FILES and no
synthesis runs. ``make block`` runs the flow in an empty
``build/block/flow`` with the design configuration ``block/config.mk``,
reading the committed LEF and Liberty (tt, ss, ff) and the built cell GDS,
and copies 6_final.odb, 6_final.gds, 6_final.def and the placed
3_place.def to ``build/block``. Nothing of the platform is copied or
edited. The platform's fixed settings (PLACE_SITE, tie and dont-use cells)
are replaced with ``override export``.

.. list-table:: Hooks under block/
   :header-rows: 1
   :widths: 22 78

   * - File
     - Purpose
   * - unbuffered.tcl
     - Keeps the resizer, port buffering, timing-driven placement and clock
       tree synthesis out, because Zidra has no buffer yet. KEY_CLK reaches
       the key register as a plain routed net.
   * - floorplan.tcl
     - Sources unbuffered.tcl and turns USEMINSPACING OBS off in the
       database. With it on, the router kept only the minimum 0.21 um from
       the wide Metal2 shield of zi_puf_1, where M2.e asks 0.24 um.
   * - tracks.tcl
     - The template's grid on Metal1 to Metal5 (x pitch 0.48 um, offset
       0.24 um; y pitch 0.42 um, offset 0.21 um), worked out from the core
       origin.
   * - tapcell.tcl
     - zi_tap at both ends of every row and in columns 36.00 um apart,
       boundary rows included.
   * - pdn.tcl
     - Metal1 followpins 1.20 um wide and Metal4 straps over the tap
       columns. It does not call pdngen, which the flow calls.
   * - placed_def.tcl
     - Writes the placed DEF for the tap check.

The core's origin is one row height above the die's, because the core's y
origin must be a multiple of the row height.


Results
=======

The figures below come from run block-r3, ``make block`` on eight cores on
the tree committed with this document. In run block-r1 the flow gave the
same DEF on two cores as on eight. That comparison was not repeated for
runs block-r2 and block-r3.

.. list-table:: Floorplan and routing, run block-r3
   :header-rows: 1

   * - Figure
     - Value
   * - die
     - 118.56 um by 64.68 um, 7668 um2
   * - core
     - 108.96 um by 55.44 um, 6041 um2, origin (4.80, 4.62) um
   * - rows
     - 12 rows of 227 ZiSite sites, alternately N and FS
   * - utilisation
     - 59.0 % for the logic cells (3561 um2), 62.5 % with the taps
   * - taps
     - 4 in every row, at both ends, 36.00 um apart
   * - detailed routing
     - 0 violations after four passes (24, 1, 2, 0)
   * - wire length
     - 1530 um (Metal2 538, Metal3 797, Metal4 136, Metal5 58)
   * - vias
     - 232 (Via1 97, Via2 99, Via3 32, Via4 4)
   * - pin access
     - every pin reached, no antenna violation

.. list-table:: Cells, run block-r3
   :header-rows: 1

   * - Cell
     - Count
   * - zi_dicetspc_1
     - 16
   * - zi_puf_1
     - 16
   * - zi_tie
     - 1
   * - zi_inv_1
     - 1
   * - zi_tap
     - 48
   * - zi_fill_2
     - 493
   * - zi_fill_1
     - 36

Routes cross the PUF shields on Metal4, and the key cells' pins are reached
on Metal2. KEY_CLK carries the 16 CLK pins of the key register, 0.69 pF at
ss (42.9 fF a bit in ``lib/zidra_ss_3p00V_125C.lib``), and is driven from
the port, since there is still no buffer cell. Each key bit keeps its stored
value at any fall slew of KEY_CLK up to the CLK max_transition of the
Liberty (3.5 ns). The cell's figures are in zi_dicetspc_1 circuit, Slow
clock edges. Timing is not judged on this block.


Checks
======

``make block`` runs four checks after the flow. Each writes its report to
``build/block``.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Check
     - What it does
     - Result, run block-r3
   * - ``block/fill.py``
     - runs the kit's filler macros (Activ and GatPoly, Metal1 to Metal5,
       TopMetal) unchanged on 6_final.gds and writes 6_final_filled.gds.
       The macros fill only inside an EdgeSeal ring, so a ring on the die
       box is drawn for the run and removed afterwards
     - filled; the kit's KLayout deck (``run_drc.py`` with its default
       tables, density left out) reported nothing on the filled block
   * - ``zidra/measure/taps.py``
     - reads 3_place.def and fails if a row lacks zi_tap at either end or
       two neighbouring taps lie more than 36 um apart (left edge to left
       edge)
     - 12 rows pass, widest pitch 36.000 um
   * - ``zidra/measure/density.py``
     - runs the kit's density rules on the filled GDS and fails on a
       violation, a rule missing from the run or a report that is missing
       or garbled; a missed rule that stands on ``signoff/pending`` as
       block:density:RULE leaves the check open
     - open, five rules missed (below)
   * - ``block/extract.sh`` and ``zidra/measure/balance.py``
     - Magic flattens the filled block and extracts it with coupling
       capacitance; the balance check requires P and N of each of the 16
       zi_puf_1 within 10 aF
     - pass, -8.42 aF to +3.64 aF. The bit nearest to the limit is puf_10
       (zi_puf_1_12 in the extraction), at -8.42 aF

Signoff's routed check reads 6_final.odb and 6_final_filled.gds, and finds
every row cell as now drawn, no DRC violation, and all 772 devices matched
in LVS (signoff run puf-layout-r5 on the block of run block-r3).

The shields of zi_puf_1 in neighbouring rows face each other 0.24 um apart
across the shared rail, which M2.e allows (zi_puf_1 circuit, Layout). The
kit's deck, which the routed check runs, does not report a space under
0.24 um between two wide Metal2 lines. A KLayout script, not committed,
that applies M2.e as the rule reads found 10 places on the filled block
built from the layout with the shields 0.21 um apart (run block-m2e-r1)
and none on the filled block of run block-r3 (run block-m2e-r2), so no
routed Metal2 runs closer than 0.24 um beside a shield for more than
1.0 um either. ``block/floorplan.tcl`` turns USEMINSPACING OBS off so that
the router applies the spacing table of the kit's technology LEF to the
shields.

.. list-table:: Density of the filled block, run block-r3
   :header-rows: 1

   * - Rule
     - Layer
     - Filled block (%)
     - Limit (%)
   * - AFil.g
     - Activ
     - 16.770
     - at least 35
   * - M1.j
     - Metal1
     - 30.246
     - at least 35
   * - M2.j
     - Metal2
     - 22.483
     - at least 35
   * - M3.j
     - Metal3
     - 18.941
     - at least 35
   * - M4.j
     - Metal4
     - 24.333
     - at least 35

These are the kit's global density rules, applied to the block's own area.
The kit's Activ fill finds little room between the rows, and its metal fill
covers under half of even open area. Every other density rule passes, among
them GFil.g (15.24 %, at least 15 % asked), M5.j (39.34 %), TM1.c and TM2.c
(36.51 %) and all window rules. The five misses stand on
``signoff/pending``.

The flattened extraction of run block-r3 gives each bit in the block 13 aF
to 25 aF more on P and on N than the lone cell (zi_puf_1 circuit, Balance).
In run block-r1 the extra capacitance came mostly from the cells in the rows
above and below, because Magic couples facing edges up to 8 um apart, and
cells in the same row changed nothing. An extraction that let ext2spice
flatten a hierarchical extraction put up to 42 aF more on P and N,
unequally (run block-r1), so the block is flattened in Magic first.


Run times
=========

``make block`` took 65.8 s in all on cores 0 and 1 (run block-2c-1, from
an empty ``build/block``). The steps below were timed one by one on two
cores while they were written.

.. list-table:: Steps of make block on two cores (taskset -c 0,1)
   :header-rows: 1

   * - Step
     - Time (s)
   * - ORFS flow, from the netlist to the final report
     - 37.8
   * - fill
     - 4.4
   * - density
     - 4.4
   * - tap check
     - 2.0 to 2.7
   * - extraction
     - 1.0
   * - balance
     - 0.13

The tool time of the flow is 12.1 s; the rest is ORFS reading its makefiles
for each step. The whole CI run is in CI budget.
