=============
Design review
=============

A design review of the Zidra plan was held before any design work. The
twelve findings of that review are recorded in the Design review of the
Zidra plan, and each of their fixes is part of the Zidra architecture. A
second review of the plan added six further cases, a review of the changed
plan added four, and a review of the template change from the 5.46 um row
to the 4.62 um row added five more. This document lists every finding with
the check, test or pending row that covers it in the project.

The voltages, charges and times in the failing cases are the figures given
by the reviews. A finding that is not covered yet is held by the named rows
of ``signoff/pending``, which is printed on every ``make test`` run.


Findings of the design review
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - dfflibmap maps all 16 key bits to zi_dffms_1 and abc never picks
       zi_celem_2, so the routed block does not use every row cell
     - high
     - key register, status register and zi_celem_2 instantiated in the RTL,
       zi_dicetspc_1 dont_use for dfflibmap, and a test that every key bit of
       the synthesised netlist is a zi_dicetspc_1
     - ``block/zidra_core.v`` instantiates every key bit as zi_dicetspc_1
       on KEY_CLK and runs no synthesis, and ``tests/test_block_netlist.py``
       checks the key bits, the shared PUF enable and that the block uses
       every library cell. Signoff's routed check finds every row cell in
       the block (run block-r2, ``doc/block.rst``). zi_dffms_1 and zi_celem_2
       join with their cells: brief:cell:zi_dffms_1, brief:cell:zi_celem_2.
   * - R2
     - pSD over the NMOS half, so no device extracts and pSD.i1 and pSD.j1
       fail
     - high
     - pSD only over the NWell half from the NWell edge, and over the p-tap
       of zi_tap
     - ``ZiFrame`` in ``zidra/template.py`` draws pSD from the NWell edge up.
       Covered by signoff's drc, lvs and abutment checks on zi_inv_1, zi_tie
       and zi_tap (``make test``) and by the pytest tests that the pSD of
       zi_inv_1 and zi_tie is one box from the NWell edge up and that the
       pSD of zi_tap covers only its p-tap (``tests/test_template.py``).
   * - R3
     - the DICE numbering widened B's NMOS, the device that M7 must beat when
       writing 0
     - high
     - renumbered (B is M10 and M11, A is M12 and M13), M11 and M17 at
       minimum, M13 and M15 larger, M7 and M18 stronger than M11 and M17
     - ``cells/zi_dicetspc_1.cdl`` numbers the devices so, and the locked
       row dice_write_margin is met on the extracted netlist (0.3646 V at
       ss, run dice-buffer-r1).
   * - R4
     - writing 0 at ss with M7 = M18 = 2 × 0.76 um leaves nb at 0.53 V and
       nd at 0.96 V, below the 1.19 V switching point
     - medium
     - static write levels with a stated margin as specification rows at
       mos_fs and mos_sf
     - The bench dice_write judges dice_write_margin at tt, ss, ff and the
       four 3.0 V skewed corners, met with 0.3646 V to 0.5674 V (run
       dice-buffer-r1).
   * - R5
     - with CLK high, a strike of 20 to 30 fC on y writes the latch through
       M7 and M18, and x is exposed in the same way
     - high
     - x and y struck with CLK high as critical-charge cases, A to D struck
       in both clock phases, hardened phase stated in the datasheet, key
       register clock held low except during a load
     - ``zidra/char/seu.py`` strikes x and y with CLK high and na to ne in
       both phases (run dice-seu-r1, ``doc/dicetspc.rst``, Hardening study):
       y with 1 stored upsets at 35 fC to 47 fC with CLK high (run
       dice-seu-r2). The block holds KEY_CLK low except during a load
       (``doc/block.rst``). The locked row dice_qcrit_clk_high (at least
       55 fC) and the datasheet are pending:
       zidra:spec:dice_qcrit_clk_high, brief:view:datasheets.
   * - R6
     - M18 fixes the B/D distance at 0.45 um on every layout, and a lookup
       of latch node D finds pin D
     - medium
     - nodes named na to nd, x and y, M18's junctions reported apart from the
       B/D figure, an empty net fails the check, and a shared nb/nd strike at
       M18 added to the hardening study
     - The schematic ``cells/zi_dicetspc_1.cdl`` names the latch nodes na to
       nd and the stage nodes x and y. S6 replaces the fix that left M18's
       junctions out of the B/D figure, since M18 is now split into M18a and
       M18b. The shared nb/nd strike on the 22-device netlist
       ``zidra/study/dice_paper.cdl`` is run by the shared-strike study
       ``zidra/study/dice_strike.py``, which reports in
       ``doc/reports/dice_strike.jsonl``. The spacing check
       ``zidra/measure/spacing.py`` finds the nodes by their labels and fails
       on a missing label or a net with no diffusion (``tests/test_spacing.py``).
       Signoff runs it as the bench dice_spacing for the rows dice_spacing_ac
       and dice_spacing_bd.
   * - R7
     - ORFS routes on make_tracks.tcl (Metal2 at 0.42 um), which meets pins
       on a 0.48 um grid once in 7 columns
     - medium
     - block overlay with an x pitch of 0.48 um and a y pitch of 0.42 um on
       Metal1 to Metal5, offset to the site and row origin
     - Pins are snapped to the 0.48 um grid by ``zidra/views/gds.py`` and
       checked by the pytest template tests (pins on the grid).
       ``block/tracks.tcl`` sets the template's grid on Metal1 to Metal5,
       and the block routes with every pin reached (run block-r2).
   * - R8
     - the estimated CI time was about 160 min against a limit of 60 min
     - high
     - 3 by 3 setup and hold tables with at most 8 steps, nominal critical
       charges, Monte Carlo only for the three brief figures, studies in
       ``make study``, venv and run folders outside build/, and the budget
       measured again on two cores
     - ``doc/ci_budget.rst``: runs ci-2c-1 (each make step on two cores)
       and ci-2c-2 (``.ci/run`` whole on two cores, 83 s) on a fresh clone
       with an empty HOME. Later cells and studies measure their steps
       again.
   * - R9
     - one minimum inverter on P only moves the PUF decision to about
       -0.5 V, so every sample gives Q = 0
     - high
     - an identical inverter on N, and a check that the extracted capacitance
       on P and N agrees within 10 aF before Monte Carlo
     - The schematic ``cells/zi_puf_1.cdl`` has identical three-inverter
       chains on P and N (``doc/puf.rst``). ``make balance`` runs
       ``zidra/measure/balance.py`` on the extracted cell before signoff
       (+0.17 aF with the trims, run puf-layout-r4), with its tests in
       ``tests/test_balance.py``. The run on the routed block comes with the
       block: brief:row:puf_balance.
   * - R10
     - the nominal netlist has no mismatch, so the outcome and delay after EN
       rises are set by solver residue
     - medium
     - logic judges Q only while EN = 0, resolution time is a 200-sample
       specification row, and a 'tool:' row stands in for an arc the nominal
       netlist cannot give
     - The resolution time is the project's row puf_resolution_time (every
       one of 200 samples within 1 ns at tt, bench puf_mc), met on the
       extracted cell (at most 0.809 ns, run puf-layout-r4). The [[cell]]
       entry of zi_puf_1 gives logic vectors whose EN-high steps are not
       judged, and the Liberty holds only the EN-falling arc
       (``doc/puf.rst``, Views). Logic against the Verilog model stands on
       a 'tool:' row, because the model gives Q one known level:
       ``zidra:logic:zi_puf_1/*/verilog/Q``.
   * - R11
     - the glitch window runs from 0.27 ns to 0.88 ns over edges and corners,
       so pulse-width rows set at tt fail at ss and ff
     - medium
     - window specified per edge and per corner, flagged width below the
       smallest (ff, minus 3 sigma) and unflagged width above the largest
       (ss, plus 3 sigma)
     - pending: brief:row:setdet_window, brief:row:setdet_pulse_widths
   * - R12
     - ratioed writes are worst at mos_fs and mos_sf, and CLK-high retention
       judged at ss is about 7 times too optimistic
     - medium
     - the skewed corners (mos_fs and mos_sf at 3.0 V, -40 C and 125 C) and
       the leaky corners (mos_ff and mos_fs at 3.6 V, 125 C) are [[corner]]
       entries of the locked limits, and each write and retention row names
       its corners
     - The corners are in ``signoff/zidra.limits.toml``, and signoff's logic
       check runs zi_inv_1 and zi_tie at all nine. The rows are pending:
       zidra:spec:dice_write_margin, zidra:spec:dice_clk_high_retention,
       brief:row:dffms_write_levels


Second review
=============

Cases S1 to S4 concern parts that are not built yet. Each case sets a rule
that the part must meet when it is built.

.. list-table::
   :header-rows: 1
   :widths: 30 12 38 20

   * - Case
     - Status
     - Rule for the part
     - Pending row
   * - Block routing that passes over zi_puf_1 loads P and N unequally.
       About 0.1 fF of extra wire on P alone moves the decision by about
       20 mV, roughly one sigma of offset. Neither the balance check on the
       lone cell nor the Monte Carlo row can see it.
     - built; routes cross the shields on Metal4, and the 16 bits of the
       filled block lie within -8.42 aF to +3.64 aF (run block-r2)
     - zi_puf_1 carries a symmetric grounded Metal2 shield over P, N and the
       first inverters, and its LEF blocks Metal2 and Metal3 over the
       shield's rectangle while the pins stay outside it
       (``doc/puf.rst``, Layout). The balance check also runs on the
       extraction of the routed block.
     - none
   * - The configuration with the skewed corners is never run by the gate.
     - corners in place, write margin of zi_dicetspc_1 met on its schematic
       (see T2), other rows not built yet
     - The skewed and leaky corners are [[corner]] entries of the one locked
       configuration, so every ``signoff run`` judges the write and
       retention rows at them. A second configuration was dropped, because
       signoff refuses one without a typical and a slow corner.
     - zidra:spec:dice_write_margin, zidra:spec:dice_clk_high_retention,
       brief:row:dffms_write_levels
   * - The glitch sensor misses a short pulse that follows an edge by just
       more than the window, because Md has not yet reached its rail.
     - not built yet
     - In zi_setdet_1, feedback devices drive Md to its rail once its reader
       switches. A row at each corner applies a short pulse right after the
       shortest unflagged interval, in both polarities.
     - brief:review2:setdet_pulse_after_edge
   * - The load on Q unbalances the PUF pair, because the output inverter
       couples Miller charge back into P or N.
     - built; the ones-fraction row is met at both loads on the extracted
       cell (0.455, run puf-layout-r4)
     - zi_puf_1 has identical three-inverter chains on P and N, with Q taken
       from the last inverter on the side of P. The ones-fraction row runs at
       no load and at the largest load.
     - none


Cases S5 and S6 changed the plan. S6 replaces the fix of R6 that left
M18's junctions out of the B/D figure.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S5
     - 10 of 200 samples fail to write 0 because mismatch weakens M7 against
       M11, yet one Monte Carlo row reads 95% and passes, and a 16-bit key
       register then works in only 44% of chips
     - high
     - the row split in two, with both values written in every one of 200
       samples and recovery from every single-node pulse in at least 95% of
       them, and the write margin reported in sigma in the study
     - The two rows are locked in ``signoff/zidra.limits.toml`` as
       dice_write_all and dice_recover_yield, each with 200 samples at tt.
       The bench dice_mc meets both (200 of 200 samples write and recover,
       run dice-bench-r1), and ``zidra/char/mc.py`` agrees (run dice-mc-r1).
       The nominal write margin is judged by the write-margin bench (see
       T2). The margin in sigma is pending: brief:study:dice_write_sigma.
   * - S6
     - with CLK low and 0 stored, nb and nd are high and are the two
       junctions of M18, 0.45 um apart, so one strike that pulls both low
       writes 1 and flips the latch
     - high
     - the equaliser drawn as two series NMOS, M18a and M18b, through a
       middle node ne and placed beside B's and D's devices, B/D spacing
       measured with no junction left out, shared strikes on each half as
       critical-charge cases, and the 22-device shared strike reported
       beside them
     - The schematic ``cells/zi_dicetspc_1.cdl`` draws the equaliser as M18a
       and M18b with the middle node ne, and the study netlist
       ``zidra/study/dice_paper.cdl`` keeps the paper's 22 devices with one
       M18. The sizing study ``zidra/study/dice_sizing.py`` sweeps M7, the
       two halves, M13 and M15 for write margin, compares both forms, and
       reports in ``doc/reports/dice_sizing.jsonl``. The shared-strike study
       ``zidra/study/dice_strike.py`` strikes nb with ne, ne with nd, and nb
       with nd on the 22-device netlist, and reports in
       ``doc/reports/dice_strike.jsonl``. In the layout
       (``zidra/cells/zi_dicetspc_1.py``) M18a sits with nb's devices and
       M18b with nd's, and the row dice_spacing_bd measures nb to nd with
       every junction counted (10.08 um against at least 10.0 um, run
       dice-buffer-r1). dice_qcrit_hold_shared is met by the bench
       dice_qcrit (187.5 fC at tt, run dice-buffer-r1) and by the own
       runner (run dice-seu-r2).


Review of the changed plan
==========================

One reviewer read the plan after S1 to S6 were folded in, and worked cases
by hand and with schematic-level sketches.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - with CLK low and 0 stored, a strike that pulls ne about a threshold
       below ground turns both halves on, so ne drains nb and nd together,
       and ne was in no strike case and no recovery row
     - high
     - ne added to the single-node strikes, the recovery row and the
       critical-charge rows, the nb to ne and ne to nd junction distances
       reported, and a measured factor claimed instead of removal
     - The locked rows name ne. dice_recover_yield and
       dice_qcrit_hold_single strike each of na, nb, nc, nd and ne, and
       dice_qcrit_hold_shared strikes nb with ne and ne with nd. The
       shared-strike study ``zidra/study/dice_strike.py`` measures ne alone
       and the shared strikes of both forms at tt, and reports in
       ``doc/reports/dice_strike.jsonl``. The bench dice_spacing reports the
       ne to nb and ne to nd distances (0.45 um each, one gate length). The
       benches dice_qcrit and dice_mc meet the rows, and ne with 0 stored
       sets the least single-node charge at every corner (355.5 fC at tt,
       run dice-bench-r1).
   * - T2
     - a second signoff configuration with only the skewed corners is
       refused without a typical and a slow corner, and with them added it
       repeats every drawn check
     - high
     - the six skewed and leaky corners are [[corner]] entries of the main,
       locked limits, each row names its corners with a reason, and logic
       runs at all nine
     - The nine corners are [[corner]] entries of
       ``signoff/zidra.limits.toml``, and each row with fewer corners gives
       its reason. Signoff's logic check runs zi_inv_1 and zi_tie at all
       nine. The write-margin bench ``zidra/char/dice_write.py`` runs as
       [[bench]] dice_write for the locked row dice_write_margin at tt, ss,
       ff and the four 3.0 V skewed corners. It passes on the schematic with
       0.3646 V at ss, the least of the seven (item
       dice_write_margin/schematic). The row stays pending until the layout
       exists, as do the other rows at these corners:
       zidra:spec:dice_write_margin, zidra:spec:dice_clk_high_retention,
       brief:row:dffms_write_levels.
   * - T3
     - a healthy nominal PUF can read Q = 0, and the shorted copy settles at
       P = N = 1.39 V with Q = 0, so the row named for the equaliser-short
       fault does not catch it
     - medium
     - static supply current a few ns after EN rises as a row at every
       corner, with a bound of 1 uA, and Q after EN rises left unjudged on
       the nominal netlist
     - The row puf_static_current is locked in ``signoff/zidra.limits.toml``
       with a bound of 1 uA and no corner list, so it holds at every corner.
       The bench ``zidra/char/puf_static.py`` meets it on the schematic at all
       nine corners, and a pytest test reads over 50 uA with P and N shorted
       (``tests/test_puf_benches.py``). On the extracted cell the row is met
       (1.66 nA at ff_3v6_125), and the [[fault]] puf_equaliser_short, with
       P and N joined in schematic and generator, fails it at every corner
       (104.8 uA to 351.4 uA, run puf-layout-r4).
   * - T4
     - the balance check on the routed block has no netlist to read, since
       ``signoff extract`` writes only listed cells and ``routed`` extracts
       without capacitance
     - medium
     - a flat Magic extraction of the routed GDS with coupling capacitance
       in ``make``, P and N labelled in zi_puf_1, and the check failing on
       any instance whose P or N is missing
     - P and N are labelled on their poly in zi_puf_1, and the check reads
       lower-case names as Magic writes them. ``make block`` flattens the
       filled block in Magic (``block/extract.tcl``), extracts it with
       coupling capacitance and runs the balance check with --count 16;
       ``tests/test_block_extract.py`` removes a label and sees the check
       fail. All 16 bits pass (run block-r2, ``doc/block.rst``).


Review of the template change
=============================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - the key cell's wide devices split into about 44 fingers on the
       4.62 um row, and a 100 ns transient takes about twice as long as the
       budget priced
     - high
     - strikes of one sample share a transient where the state allows, and
       the CI budget is measured on the finger-split netlist with each new
       cell
     - The extracted netlist of zi_dicetspc_1 lists 46 fingers. The budget
       in ``doc/ci_budget.rst`` is measured again with the cell (run
       ci-2c-4). The benches dice_mc and dice_qcrit put the strikes of a
       sample in one transient and take 424 s and 73 s on two cores (run
       dice-bench-r1), and the budget is measured again in run ci-2c-10.
   * - U2
     - signoff's routed check leaves density out, and a probe block failed
       M1.j and eight other density rules
     - high
     - the block is filled with the kit's filler scripts, and a project
       check runs the kit's density rules on the filled GDS
     - ``block/fill.py`` runs the kit's filler macros and
       ``zidra/measure/density.py`` the kit's density rules on the filled
       block, with its tests in ``tests/test_density.py``. Five global rules
       stay missed on the 118.56 um by 64.68 um block (run block-r2,
       ``doc/block.rst``): block:density:AFil.g, M1.j, M2.j, M3.j
       and M4.j.
   * - U3
     - one followpins width for unequal rails; at 1.22 um the VSS stripe
       comes 0.21 um from cell Metal1 (M1.e asks 0.22 um)
     - medium
     - followpins 1.20 um, twice the VSS rail, inside the merged VDD rail
     - ``template.FOLLOWPIN_WIDTH`` and ``doc/template.rst`` (Block rules).
       The pytest tests place 1.20 um stripes on both row edges of zi_inv_1
       and zi_tie and measure 0.22 um to the pin bars, and 0.215 um for a
       stripe 0.01 um wider (``tests/test_template.py``). ``block/pdn.tcl``
       draws 1.20 um followpins, and the routed block passes the kit's DRC
       in signoff's routed check (run block-r2).
   * - U4
     - boundary-row taps 17.28 um apart leave no room for the key cell,
       which needs about 27 um
     - medium
     - widest cell 34.56 um, and boundary-row taps at the inner pitch
     - ``template.WIDEST_CELL``, which the LEF writer enforces, with pytest
       cases at 34.56 um and one site wider (``tests/test_lef.py``).
       zi_dicetspc_1 is 34.56 um wide, and a pytest test holds it within the
       limit (``tests/test_dicetspc.py``). ``block/tapcell.tcl`` places
       taps 36.00 um apart in every row, boundary rows included, and
       ``zidra/measure/taps.py`` checks the placed block with its tests in
       ``tests/test_taps.py`` (run block-r2).
   * - U5
     - the glitch sensor's 16 um² MOS capacitor at L = 0.45 um needs 27
       fingers and about nine times the overlap capacitance
     - medium
     - the capacitor is the template's one stated exception, about 4 um
       long, drawn with klayout.db and noted in the datasheet
     - ``doc/template.rst`` (Devices). The cell is pending:
       brief:cell:zi_setdet_1, brief:row:setdet_window.


Findings on the built cells
===========================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I34
     - D moved while CLK is high, then a slow CLK fall wrote it into the
       latch
     - high
     - a local clock buffer clocks the TSPC stages, the equaliser stays on
       CLK
     - bench dice_clk_fall, 3.5 ns at all nine corners (run dice-buffer-r1)
   * - I35
     - D falling just after the clock edge left x partly up, and M5 drained
       y after the characteriser's window closed
     - high
     - captures also judged on the latch and x settled
     - row dice_setuphold_captures, no failing point (run setuphold-r1)
   * - I36
     - the documents gave the PUF's 1 ns resolution time with no corner,
       though ss takes 1.31 ns
     - medium
     - zidra_core block (Ports) and zi_puf_1 circuit (Verilog model) give it
       by corner
     - run puf-stability-r2
   * - I40
     - the Metal2 shields of two zi_puf_1 stacked across a shared rail
       stood 0.21 um apart, where M2.e asks 0.24 um; the kit's deck does
       not report it
     - high
     - the shield keeps 0.12 um inside the row's top and bottom edges
     - ``tests/test_puf_layout.py``; runs abutment-m2e-r2, block-m2e-r2
