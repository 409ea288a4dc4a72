=====================
zi_dicetspc_1 circuit
=====================

zi_dicetspc_1 is the library's upset-hardened key flip-flop. It is the
TSPC-DICE flip-flop of the paper "TSPC-DICE: A Single Phase Clock High
Performance SEU Hardened Flip-flop" (Section III), re-sized for the 3.3 V
thick-oxide devices of the template, with its equaliser drawn as two series
devices and with a local clock buffer for its TSPC stages. It captures D on
the rising edge of CLK and keeps it through a falling CLK edge of any slew
up to the Liberty's max_transition. The sizing and strike
figures below come from the schematic ``cells/zi_dicetspc_1.cdl`` without
parasitics. The layout and its figures follow in `Layout`_.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - D
     - input
     - data, captured on the rising edge of CLK
   * - CLK
     - input
     - clock; the cell is hardened while CLK is low
   * - Q
     - output
     - stored value
   * - VDD, VSS
     - supply
     - 3.3 V supply and ground


Schematic
=========

The copy of the paper has lost Fig. 3, so the netlist is a reconstruction
from the text of Section III and from the DICE cell that Section II
describes. The latch nodes are named na, nb, nc and nd, the stage nodes x
and y, and the middle of the equaliser ne, so that latch node D is never
confused with pin D. Stored 1 gives na, nb, nc, nd = 1, 0, 1, 0, and stored
0 the opposite. The clock buffer drives clkb and clki. The series nodes s1
to s5 have no role of their own.

.. list-table::
   :header-rows: 1
   :widths: 12 14 34 40

   * - Devices
     - Stage
     - Connection
     - Fixed by
   * - M23 to M26
     - clock buffer
     - M23 (PMOS) and M24 (NMOS), gate CLK, drive clkb; M25 (PMOS) and M26
       (NMOS), gate clkb, drive clki
     - not in the paper (see `Clock buffer`_)
   * - M1 to M3
     - TSPC stage 1
     - M1 (PMOS, gate D) and M2 (PMOS, gate clki) in series from VDD to x;
       M3 (NMOS, gate D) from x to VSS
     - "When clk='0', node X is precharged to the complement of the data"
   * - M4 to M6
     - TSPC stage 2
     - M4 (PMOS, gate clki) precharges y; M5 (NMOS, gate x) and M6 (NMOS,
       gate clki) in series pull y down
     - "node Y is precharged to '1'" and "if the data is '0' and clk='1',
       node X is '1' and node Y is pulled down to '0'"
   * - M7 to M9
     - TSPC stage 3
     - M7 (PMOS, gate y) pulls nb up; M8 (NMOS, gate clki) and M9 (NMOS,
       gate y) in series pull nb down
     - "M7 and M8 are OFF, leaving node B at a logic value determined by the
       DICE latch", "node Y remains at '1', which pulls down node B" and
       "This pulls up node B through M7"
   * - M10 to M17
     - DICE latch
     - nb: M10 (PMOS, gate na), M11 (NMOS, gate nc). na: M12 (PMOS, gate
       nd), M13 (NMOS, gate nb). nc: M14 (PMOS, gate nb), M15 (NMOS, gate
       nd). nd: M16 (PMOS, gate nc), M17 (NMOS, gate na)
     - "node D is also pulled up through M18 (and M16)", "overpower M17,
       which is driven by node A", "M13 and M15 are made slightly larger
       than the minimum sized M11 and M17", and the stored values
       "A, B, C, and D are '1', '0', '1', and '0'"
   * - M18a, M18b
     - equaliser
     - two NMOS in series from nb through ne to nd, both gate CLK
     - "An equalizer transistor M18", "turns on M18" and "A low-impedance
       path through M18 then pulls down node D"
   * - M19 to M22
     - C-element
     - M19 (PMOS, gate nb) and M20 (PMOS, gate nd) in series from VDD to Q;
       M21 (NMOS, gate nb) and M22 (NMOS, gate nd) in series from VSS to Q
     - "a C-element output stage" and "Since nodes B and D are both '0',
       output node Q is pulled up to '1'"

The text names M7, M8, M11, M13, M15, M16, M17 and M18 in their roles. M10,
M12 and M14 are numbered in the remaining order and connected as in the DICE
cell of Section II, in which each node is pulled up by a PMOS gated from one
neighbour and pulled down by an NMOS gated from the other, and every
assignment is checked against the stored values above. The order of the
devices within each series pair is not given by the text. In the C-element
both stacks put the device gated by nb next to the rail, so that each
column of the layout shares one gate between its NMOS and its PMOS.

The paper's single M18 has one junction on nb and the other on nd, one gate
length apart. With 0 stored and CLK low, nb and nd are both high, and a
particle that reaches both junctions pulls both low, which is exactly the
write of 1, so one strike flips the latch and no layout can place nb and nd
apart. Drawn as M18a and M18b, the equaliser puts no device between nb and
nd, so the two nodes can be placed apart in the layout. A strike on ne
still turns both halves on once it drives ne about a threshold below
ground, so the split raises the shared-strike charge rather than removing
the case (see `Shared strike`_). The paper's 22-device form is kept as the
study netlist ``zidra/study/dice_paper.cdl`` (one M18 between nb and nd,
with the width of each half), and it is no library cell.


Clock buffer
------------

In the paper every clocked device takes CLK itself, which holds only for a
fast falling edge. As CLK falls through VDD less the PMOS threshold, M2
opens stage 1, while M6, M8 and the equaliser conduct until CLK has fallen
below the NMOS threshold. During a slow fall the three stages are then
transparent together. If D has changed while CLK was high, x follows it,
M5 and M6 pull y down, M7 writes nb and the equaliser carries nd, and the
latch takes the new D on the falling edge.

M23 to M26 therefore buffer CLK into clki, which clocks M2, M4, M6 and M8.
The edge of clki is set by M25 and M26 and changes little with the slew of
CLK, so the stages overlap only for as long as they do with a fast CLK
edge. The bench dice_clk_fall holds the cell to this at every corner (see
`Slow clock edges`_).

The equaliser halves stay on CLK. On a rising edge they turn on before
clki rises and stage 3 writes nb, and on a falling edge they turn off after
clki has fallen and stage 3 has let go of nb, so they never join nb and nd
while the two differ. With CLK low, a strike that lifts clki or pulls clkb
down lets stage 3 write nb alone, and the latch restores it as it restores
any single node. On clki, the equaliser would write nd with it, which is
the write itself. The critical charges of clkb and clki are in `Hardening
study`_.

M23 and M24 are at the minimum width, which keeps the CLK pin small, and
M25 and M26 are one finger of the largest single width each. The buffer
adds four devices and 2.40 um of width. Its delay adds to the clock-to-Q
delay, which is 707 ps rising and 809 ps falling at tt with a 20 ps CLK
slew and 2 fF on Q, against 436 ps and 533 ps for the same cell with CLK
on every clocked device (committed Liberty of commit 1b1024c). With a
3.5 ns CLK slew the delays are 740 ps rising and 796 ps falling, against
1063 ps and 740 ps. The CLK pin capacitance is 44.9 fF at tt against
53.9 fF, nearly all of it the equaliser.

Sizing
======

The paper's sizing rules are kept at 3.3 V. M11 and M17 oppose a write on
nb and nd and stay at the minimum width. M13 and M15 complete the write
through na and nc and are larger than the minimum. M7 and the equaliser
must overpower M11 and M17. Every device is drawn either at the canvas's
minimum of 0.76 um or as fingers of the largest single width that the
4.62 um row allows (1.32 um NMOS, 1.135 um PMOS), and the CDL gives each
device its total width and its number of fingers (ng).

.. list-table::
   :header-rows: 1

   * - Devices
     - Width (um)
     - Fingers
   * - M1 to M6, M10, M11, M12, M14, M16, M17, M23, M24
     - 0.76
     - 1
   * - M7
     - 6.81
     - 6
   * - M8, M9
     - 2.64
     - 2
   * - M13, M15
     - 2.64
     - 2
   * - M18a, M18b
     - 7.92 each
     - 6 each
   * - M19, M20 (C-element PMOS)
     - 1.135
     - 1
   * - M21, M22 (C-element NMOS)
     - 1.32
     - 1
   * - M25 (clock buffer PMOS)
     - 1.135
     - 1
   * - M26 (clock buffer NMOS)
     - 1.32
     - 1

The cell has 27 devices in 46 fingers, and all gates are 0.45 um long.


Write margin
------------

A write is ratioed, because the devices that hold the old value stay on
until the latch has turned. The write margin judges the write statically
and without help from the latch loop. With CLK high, the gates na and nc of
M10, M11, M16 and M17 are held at the old stored value, and the transient
runs for 20 ns until nb and nd have settled. The switching point of the
readers of nb and nd is found by a DC sweep of nb and nd together, as the
input voltage at which na, and separately nc, crosses VDD/2. The margin of
the write of 0 is the lower of nb and nd less the higher switching point,
and the margin of the write of 1 is the lower switching point less the
higher of nb and nd. margin_v is the smaller of the two.

The bench is ``zidra/char/dice_write.py``, which signoff runs as the
[[bench]] dice_write for the locked row dice_write_margin (at least 0.3 V at
tt, ss, ff, fs_3v0_m40, fs_3v0_125, sf_3v0_m40 and sf_3v0_125). It reads
whatever netlist signoff passes, which is the extracted netlist now that the
layout exists. The planted fault dice_weak_equaliser (see `Planted
faults`_) must fail this row.

The widths were chosen with a sweep of M7, the equaliser halves and M13/M15
on the schematic, in run dice-sizing-r3 (``zidra/study/dice_sizing.py``,
output in ``doc/reports/dice_sizing.jsonl``), whose schematic had no clock
buffer. With CLK held high, clki is high as well, so the static levels are
the same with the buffer. The table gives the least margin over the seven
corners, in V.

.. list-table::
   :header-rows: 1

   * - M7 fingers
     - M18a, M18b fingers each
     - M13, M15 at 0.76 um
     - M13, M15 2 fingers
     - M13, M15 3 fingers
   * - 2
     - 2
     - -0.833
     - -0.593
     - -0.540
   * - 2
     - 6
     - -0.773
     - -0.544
     - -0.490
   * - 4
     - 4
     - -0.088
     - 0.164
     - 0.229
   * - 4
     - 6
     - 0.036
     - 0.289
     - 0.353
   * - 6
     - 4
     - -0.042
     - 0.221
     - 0.286
   * - 6
     - 6
     - 0.104
     - 0.365 (chosen)
     - 0.380
   * - 8
     - 6
     - 0.108
     - 0.371
     - 0.376

The write of 0 limits almost every variant. Because the equaliser passes a
high level only to about a threshold below nb, nd rises no higher than
1.35 V at ss even with M7 at six fingers, and the margin depends on the
equaliser as much as on M7. Eight fingers of M7 gain 6 mV over six, and a
third finger of M13 and M15 gains 15 mV but moves the limit to the write of
1, so the sizing stops at six fingers of M7 and two of M13 and M15. The
variants and their margins at every corner are in the report.

.. list-table:: Write margin at the chosen widths, run dice-sizing-r3 (V)
   :header-rows: 1

   * - Corner
     - Write of 0
     - Write of 1
     - margin_v
     - 22-device form
   * - tt
     - 0.633
     - 0.538
     - 0.538
     - 0.573
   * - ss
     - 0.365
     - 0.557
     - 0.365
     - 0.558
   * - ff
     - 0.957
     - 0.479
     - 0.479
     - 0.517
   * - fs_3v0_m40
     - 0.600
     - 0.581
     - 0.581
     - 0.604
   * - fs_3v0_125
     - 0.498
     - 0.483
     - 0.483
     - 0.514
   * - sf_3v0_m40
     - 0.475
     - 0.578
     - 0.475
     - 0.607
   * - sf_3v0_125
     - 0.378
     - 0.450
     - 0.378
     - 0.492

The least margin is 0.365 V at ss, on the write of 0. The Zidra
architecture expected the write of 0 to be worst at the fs corners, where
the PMOS M7 is weakest. On this sizing the fs corners are the mildest for
the write of 0, and ss and sf_3v0_125 are the worst, because the slow NMOS
equaliser limits nd. All seven corners are rows of dice_write_margin, so
the row covers the case either way.


C-Q delay and the cost of the split
-----------------------------------

The delay runs from CLK at 50 % to Q at 50 %, with 10 fF on Q and a
full-swing CLK ramp of 133 ps (80 ps from 20 % to 80 %), starting from the
opposite stored value. It was measured in run dice-sizing-r3 on both
forms at the same widths, with CLK on every clocked device and no clock
buffer in either, so the table gives the cost of the split alone. Every
capture was free of glitches on Q (no move back toward the rail that Q
leaves by more than 10 % of VDD).

.. list-table:: C-Q delay, run dice-sizing-r3 (ps)
   :header-rows: 1

   * - Corner, edge of Q
     - split equaliser
     - 22-device form
   * - tt, rising
     - 529
     - 458
   * - tt, falling
     - 557
     - 510
   * - ss, rising
     - 786
     - 693
   * - ss, falling
     - 886
     - 803

Splitting the equaliser costs 47 ps to 94 ps of C-Q delay (9 % to 15 %),
160 mV to 200 mV of margin on the write of 0 and 25 mV to 40 mV on the
write of 1, because nd is reached through two devices in series.

Each kind of figure was measured a second time in the same run. A DC
operating point of the opened netlist, with x, y and CLK forced to their
write values, gives the same nb and nd as the end of the transient (within
0.1 mV at tt). Every C-Q delay was measured again from the waveform written
by ``wrdata`` and interpolated in Python, with its own search for the clock
edge and the direction of Q, and agrees within 1 ps.

Shared strike
=============

The strike study (``zidra/study/dice_strike.py``) compares the shared
strikes of the two forms on the schematic, at tt, with CLK low and 0 stored
(na, nb, nc, nd = 0, 1, 0, 1). Each struck node has a double-exponential
current pulse of 10 ps rise and 200 ps fall (the time constants of the
locked rows dice_recover_yield, dice_qcrit_hold_single and
dice_qcrit_hold_shared) that removes the charge Q from it, starting 1 ns
into the transient. Nodes struck together each lose the same Q. The stored
value counts as flipped when, 10 ns after the strike, na, nb, nc, nd and Q
lie within 10 % of VDD of 1, 0, 1, 0 and 1. An end state that is neither
the old value nor the new one stops the study with an error. Each case
first runs at zero charge, where an upset is an error, then at the ceiling
of 1024 fC, and then takes 8 bisection steps, which leave a bracket of
4 fC. The table gives the least charge per node that flipped, the upper end
of the bracket, from run dice-strike-r4 (``doc/reports/dice_strike.jsonl``).

.. list-table:: Critical charge per node, tt, CLK low, 0 stored, run dice-strike-r4
   :header-rows: 1

   * - Nodes struck
     - 22-device form (fC)
     - zi_dicetspc_1 (fC)
   * - nb and nd
     - 108
     - no shared device
   * - nb and ne
     - no node ne
     - 140
   * - ne and nd
     - no node ne
     - 132
   * - ne alone
     - no node ne
     - 248
   * - nb alone
     - 288
     - 392
   * - nd alone
     - 260
     - 328

Wherever the same nodes are struck, the split form flips at a higher charge
per node than the paper's form. A strike shared by one half of the
equaliser and its latch node needs 1.2 to 1.3 times the charge of the
paper's shared nb and nd strike, so the split raises the shared case and
does not remove it. ne alone flips at 248 fC, below the weakest single node
of the paper's form (nd, 260 fC). With CLK low both halves are off, and ne
rests at about 0.88 V, set by leakage. A strike that drives it about a
threshold below ground turns both halves on and drains nb and nd together.
Single-node strikes pass through the equaliser in the same way, which is
why they flip at all. These figures are nominal and cover 0 stored only.
The critical-charge rows of the specification are judged on the extracted
netlist at tt, ss and ff with both stored values (see `Hardening study`_).

The injected charge was checked in the same run. With nb and ne struck at
100 fC each, the integral of each source's current was 99.85 fC, and both
nodes fell. A hand estimate of the paper's shared nb and nd strike, from
about 20 fF on nb (an AC check gave 20 fF to 22 fF), the fall of 2.3 V to
the readers' switching point of 1.0 V and the 120 uA to 140 uA that M10
supplies until the pulse has decayed below it, gives 106 fC to 113 fC
against the 108 fC of the study.


Hardening study
===============

The cell is hardened while CLK is low. The hardening study measures the
critical charge of every storage node and the Monte Carlo yields twice:
by the project's own runner (``zidra/char/seu.py`` and
``zidra/char/mc.py``, run by ``make study``, reports in ``doc/reports``)
and by independent decks that signoff runs (``benches/dice_qcrit.sp`` and
``benches/dice_mc.sp``, the [[bench]] entries dice_qcrit and dice_mc). The
two share no code. Both work on the extracted netlist.

A strike is a double-exponential current pulse with time constants of
10 ps and 200 ps, the time constants of the locked rows, injected so that
it pulls a high node down or a low node up. The reference paper verifies
its flip-flop in the same way, with exponential current pulses injected at
the latch nodes (TSPC-DICE: A Single Phase Clock High Performance SEU
Hardened Flip-flop, Section IV.B, SEU Immunity). The critical charge is
found by bisection on the charge: each case runs first with no charge,
where an upset is an error, then at the ceiling of 1000 fC, above which it
is reported as no upset, and then takes 8 halvings, which leave a bracket
of 3.9 fC. The own runner reports the least charge that upset (the upper
end of the bracket) and calls a case upset when Q or one of na to nd lies
more than 10 % of VDD from its stored level 10 ns after the strike. The
bench reports the last charge that held (the lower end) and judges each
node against VDD/2 4 ns after the strike starts.

.. list-table:: Critical charge in fC, own runner (run dice-seu-r2) and bench (signoff, run dice-buffer-r1)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - least single node, CLK low, own (ne, 0 stored)
     - 382.8
     - 535.2
     - 410.2
   * - least single node, CLK low, bench (ne, 0 stored)
     - 382.8
     - 535.2
     - 410.2
   * - least shared strike per node, own (nb with ne)
     - 191.4
     - 230.5
     - 234.4
   * - least shared strike per node, bench (nb with ne)
     - 187.5
     - 226.6
     - 230.5

Both methods meet dice_qcrit_hold_single (at least 200 fC) and
dice_qcrit_hold_shared (at least 100 fC) at every corner, and the two
agree within one bisection step at every corner. ``make test`` runs
``zidra/measure/agreement.py`` after signoff. It reads the committed own
reports and signoff's report of the run, and fails unless every critical
charge agrees within one bisection step plus 5 % and each yield within
three binomial standard deviations.

.. list-table:: Other critical charges in fC, own runner, run dice-seu-r2
   :header-rows: 1

   * - Case
     - tt
     - ss
     - ff
   * - nb, 0 stored, CLK low
     - 734.4
     - 957.0
     - 734.4
   * - nd, 0 stored, CLK low
     - 668.0
     - 894.5
     - 640.6
   * - ne with nd, 0 stored, CLK low
     - 210.9
     - 269.5
     - 238.3
   * - x, 1 stored, CLK high
     - 140.6
     - 101.6
     - 179.7
   * - y, 1 stored, CLK high
     - 43.0
     - 35.2
     - 46.9

na and nc in every case, nb, nd and ne with 1 stored, all five latch nodes
with CLK high, and x and y with 0 stored held at the ceiling of 1000 fC at
all three corners. So did clkb and clki of the clock buffer, struck with
CLK low, both stored values and D at the other value, where a strike that
reached stages 2 and 3 would write D. With CLK high the cell is not
hardened: y with 1 stored upsets at 35 fC to 47 fC, below the 55 fC of the
locked row dice_qcrit_clk_high, which stands on ``signoff/pending`` until
the keeper on y is built. For y with CLK high and 1 stored, which no
feedback holds, the node's capacitance (wiring, gate oxide and junctions)
times VDD/2 gives 46.0 fC against the 43.0 fC measured at tt, and
``tests/test_seu.py`` checks the estimate in one run (half of it holds,
twice it upsets).

The extracted netlist holds better than the schematic of the strike study
above (nb alone 734 fC against 392 fC, ne alone 383 fC against 248 fC).
With 0 stored, ne rests at 2.48 V in the extracted netlist at tt against
0.88 V on the schematic, which is a likely cause; it was not studied
further.

.. list-table:: Monte Carlo at tt, 200 samples
   :header-rows: 1

   * - Figure
     - Own runner, run dice-mc-r2
     - Bench dice_mc, ``signoff sim``, run dice-bench-r3
   * - writes of 0 and 1 land
     - 200 of 200
     - 200 of 200
   * - recovers from every 100 fC strike on na to nd and ne, CLK low, both
       values
     - 200 of 200
     - 200 of 200 (nb's least level during its strike 2.010 V to 2.040 V,
       sigma 5.7 mV)

Each sample is one transient in both methods: writes, then the five strikes
on the stored 1, then a write of 0 and the five strikes on the stored 0,
spaced so that each is judged before the next. The own runner takes 147.6 ns
a sample (1495 s for 200 samples on three processes in run dice-mc-r2, with
other runs sharing the machine), the bench 58 ns. The bench lets ngspice's
step grow to 40 ps, except from 8.5 ns to 12.5 ns, where the corners of a
spare PWL source hold it at 10 ps so that the least level of nb is sampled
finely. Its 200 samples took 562 s of processor time in run dice-bench-r3
(``signoff sim``, six cores), against 747 s with a 20 ps step, with the same
outcomes and the same least level of nb in every sample. The recovery yield
carries little margin information, since the least single-node critical
charge is 3.8 times the 100 fC test strike. dice_write_all and
dice_recover_yield pass.


Layout
======

PDKMaster cannot route the cross-coupled DICE nets in the middle band of a
4.62 um row, so the cell is assembled from eleven flexcell parts on the
Zidra frame, placed side by side, and wired above them in Metal2 and Metal3
(``zidra/cells/zi_dicetspc_1.py``, with the parts in
``zidra/cells/dice_parts.py``). Each part places its devices with shared
diffusion and gate poly only. The na part is mirrored, so that its gate
pads face into the cell.

.. list-table:: Parts, left to right
   :header-rows: 1

   * - Part
     - Devices
     - Width (um)
   * - na (mirrored)
     - M12, M13 (two fingers)
     - 2.40
   * - nb
     - M10, M11
     - 1.44
   * - stage3
     - M7 (six fingers), M8 and M9 (two stacks)
     - 5.76
   * - eq_b
     - M18a (six fingers)
     - 5.76
   * - buffer
     - M23 to M26
     - 2.40
   * - stage1
     - M1, M2, M3
     - 2.40
   * - stage2
     - M4, M5, M6
     - 2.40
   * - celem
     - M19 to M22
     - 2.40
   * - eq_d
     - M18b (six fingers)
     - 5.76
   * - nd
     - M16, M17
     - 1.44
   * - nc
     - M14, M15 (two fingers)
     - 2.40

na and nc sit at the two ends of the cell. nb's devices fill the left half
and nd's the right half, with the clock buffer, the TSPC stages and the
C-element between them, and each equaliser half sits with its own latch
node.

Every net with more than one Metal1 piece gets one horizontal Metal3 track
(y = 0.21 um + k × 0.42 um, k from 1 to 9), and each piece a Via1 and a
vertical Metal2 drop to that track. A depth-first search assigns the tracks,
longest net first, and keeps every drop 0.21 um (M2.b) from the drops of
other nets, every Via1 0.22 um (V1.b) from the others, and every wire half
a metal space inside the cell's sides, so that two cells can abut. It gives up with
an error after 200 000 trials, so a change that leaves no routing stops
``make gds`` rather than drawing a short. A gate pad's Metal1 column, which
flexcell draws over the full row, is cut back to the pad (0.43 um, for
M1.d), and a short drop is lengthened to 0.72 um for M2.d. The LEF marks
every Metal2 and Metal3 shape as an obstruction. The pins D, CLK and Q are
Metal1 bars like those of every other cell, and the nets na, nb, nc, nd and
ne carry labels on Metal3.

The cell is 34.56 um (72 sites) wide and 159.67 um² in area, exactly the
widest cell that fits between two taps. It has 46 fingers, 29 NMOS and 17
PMOS.

.. list-table:: Area
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um²)
     - zi_dicetspc_1 against it
   * - zi_dicetspc_1
     - 34.56 by 4.62
     - 159.67
     -
   * - sg13g2_dfrbp_1 (kit, 1.2 V, with reset)
     - 13.92 by 3.78
     - 52.62
     - 3.0 times
   * - dff_x1 (c4m-pdk-ihpsg13g2 0.1.3, 3.3 V)
     - 12.00 by 5.53
     - 66.36
     - 2.4 times

The paper gives 18.62 um² for its 22 transistors in a 65 nm process, which
is context only.

Signoff's drc, abutment, lvs, pex, lef, original and logic checks pass on
the cell, logic at all nine corners, and dice_write_margin passes on the
extracted netlist with 0.3646 V at ss, the least of its seven corners, in
run dice-buffer-r1 (signoff on the working tree of this layout). Its
Liberty, with clock-to-Q, setup, hold and pulse-width tables, is described
in the Zidra characterisation document (Flip-flops), and signoff's liberty
and arcs checks pass on it at tt, ss and ff in run setuphold-r1.


Node spacing
------------

``zidra/measure/spacing.py`` reads the GDS with klayout.db, extracts the
connectivity on the kit's layers, finds each labelled net's source and
drain diffusion, and reports the least edge-to-edge distance between them.
Every junction counts, including those of the equaliser halves. Signoff
runs it as the [[bench]] dice_spacing at tt only, because the geometry is
the same at every corner. The rows dice_spacing_ac and dice_spacing_bd are
the project's own, with limits set from this layout.

.. list-table:: Spacing, run dice-buffer-r1
   :header-rows: 1

   * - Nodes
     - Distance (um)
     - Row
   * - na to nc
     - 31.55
     - dice_spacing_ac, at least 31.5
   * - nb to nd
     - 10.08
     - dice_spacing_bd, at least 10.0
   * - ne to nb
     - 0.45
     - reported
   * - ne to nd
     - 0.45
     - reported

ne shares each equaliser half with one latch node, so it lies one gate
length from nb and from nd by construction. nb and nd are 10.08 um apart,
separated by the clock buffer, the TSPC stages and the C-element.


Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that signoff applies to a copy of
the project, followed by ``make gds extract``. Each must turn a passing item
into a failing one. The results are those of run dice-buffer-r1.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Fault
     - Change, in generator and schematic alike
     - Caught by
   * - dice_no_m18
     - M18a and M18b left out
     - logic: Q stays at -0.14 V where the model says 1, 11 of 23 steps
       differ
   * - dice_d_clk_swapped
     - pins D and CLK swapped
     - logic: Q differs from the model in 13 of 23 steps
   * - dice_ac_adjacent
     - the nc part moved to the left end, mirrored, beside na (the cell's
       router finds no tracks for the pair elsewhere)
     - dice_spacing_ac: 1.79 um against at least 31.5 um
   * - dice_weak_equaliser
     - both equaliser halves at the minimum width
     - dice_write_margin: 0.1545 V at ss against at least 0.3 V


CLK-high retention
==================

The cell is hardened while CLK is low. While CLK is high, the TSPC stage
nodes x and y are dynamic, and a clock parked high lets them leak until the
leak writes the latch through M7, or through M8 and M9, and the equaliser.
The block keeps the key register's clock low except during a load.

The bench ``zidra/char/dice_retention.py`` (signoff's [[bench]]
dice_retention for the locked row dice_clk_high_retention, at least 40 us at
ff_3v6_125 and fs_3v6_125) captures a value on a rising CLK edge, checks it
20 ns later, and then leaves CLK high. The value counts as lost at the
first crossing of VDD/2 by Q or by any of na, nb, nc and nd, away from its
stored level. Each stored value is run with D at 0 and at 1 after the edge,
and held_us is the least of the four. A case that holds for 1000 us is
reported at that ceiling with a note. One coarse 1 ms transient (1 us
steps, Gear integration) finds the loss, and a fine run with 8000 points
over twice that time measures it, repeated at most three times over a
doubled span if the value still holds. ngspice can stop with "timestep too
small" at the moment the latch flips, for one particular step, so a run
that stops so is repeated once with a step 1 % shorter.

In every case the worst is stored 1 with D at 0 after the edge. y then
floats high, x floats low and is lifted by the leakage of M2 from s1, and
once x has risen a few hundred millivolts M5 drains y and M7 writes a 0.

.. list-table:: held_us, run dice-buffer-r1 (extracted) and signoff sim on the schematic of the same tree
   :header-rows: 1

   * - Corner
     - Extracted netlist (us)
     - Schematic (us)
   * - ff_3v6_125
     - 13.43
     - 10.47
   * - fs_3v6_125
     - 105.08
     - 108.61

The row is missed at ff_3v6_125, where the cell holds a third of the 40 us
asked, and stands on ``signoff/pending`` as
zidra:spec:dice_clk_high_retention. The keeper on y of the Zidra
architecture, two series PMOS devices from VDD to y gated by nb, is the
part that closes it and is not built yet. A weaker M3, a stronger M2 or
less capacitance on x or y would reduce the figure further. A charge
balance at ff_3v6_125 on the schematic, from the leakage into x (0.101 nA
from a DC run), the capacitance of x (1.87 fF) and of y (20.6 fF), and the
coupling of y's fall into x through M5, gives 11.6 us against the bench's
10.47 us. On the extracted netlist the same estimate gives 19.3 us against
13.43 us. ``tests/test_dice_retention.py`` holds the schematic comparison
within a factor of two.


Slow clock edges
================

The Liberty admits every CLK slew up to max_transition (3.5 ns) and places
no constraint on D while CLK is high. The bench
``zidra/char/dice_clk_fall.py`` (signoff's [[bench]] dice_clk_fall for the
project's row dice_clk_fall) holds the cell to both. For each stored value
and each clock slew of the Liberty's CLK-to-Q tables up to CLK's
max_transition (0.02, 0.08, 0.3, 1.0 and 3.5 ns), it writes the other
value, captures the stored one on a 20 ps CLK edge, moves D to the other
value 1 ns after the largest hold time of the three Liberty files (and at
least 2 ns after the edge), and lets CLK fall 2 ns later at that slew. D
and CLK are straight ramps through 50 ohm, D with a 0.3 ns slew, and Q
carries 10 fF. The value counts as kept when Q never crosses VDD/2 after
the capture and Q, na, nb, nc and nd lie within 10 % of VDD of their
stored levels 5 ns after CLK has reached 0. A write or capture that does
not land stops the bench with an error. held_ns is the largest slew at
which every case of that slew and of every smaller one kept its value, and
the row asks for at least 3.5 ns at all nine corners. The ten cases of a
corner run one after another in a single transient with a 100 ps longest
step, about 4 s a corner.

Every case keeps its value at every corner, and held_ns is 3.5 ns at all
nine (run dice-buffer-r1). The Liberty and this bench let D change while
CLK is high. x then floats for the rest of the high phase, and a small
charge on it turns M5 on. The CLK-high strike cases of the `Hardening
study`_ do not cover that state, because they hold D at the captured
value.
