================
zi_puf_1 circuit
================

zi_puf_1 is one bit of the library's physical unclonable function. It is a
sense-amplifier pair whose device mismatch decides the bit when EN rises.
Q is 0 while EN is low and holds the bit while EN is high, and no static
current flows in either state. The figures below come from the schematic
``cells/zi_puf_1.cdl`` without parasitics. The layout follows in its own
issue.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - EN
     - input
     - 0 precharges the pair; the rising edge decides the bit
   * - Q
     - output
     - 0 while EN = 0; the bit while EN = 1
   * - VDD, VSS
     - supply
     - 3.3 V supply and ground


Schematic
=========

While EN is low, MP1 and MP2 precharge P and N to VDD and MP3 joins them.
When EN rises, the precharge and the equaliser turn off, the tail switches
MN3a and MN3b turn on, and the cross-coupled NMOS pair MN1 and MN2 pulls P and N
down together until the mismatch of the pair lets one side fall first. The
cross-coupled PMOS pair MP4 and MP5 then restores the other side to VDD.
Once decided, the fallen side's NMOS has its gate at VDD and the other
side's PMOS has its gate at 0 V, so the pair draws only leakage, as it does
while EN is low with the tail off.

P and N each drive a chain of three inverters, and the two chains are the
same devices. Q is the output of the third inverter on P's side, so Q is
the complement of P. The third inverter on N's side drives the dummy net
qdummy, which has no other connection. The load on Q therefore reaches P
only through two isolating stages, and P and N carry the same gate load.
The inner nets are P, N, the tails tailp and tailn, p1 and p2 (P's chain),
and n1 and n2 (N's chain). P falling gives Q = 1.

Each side has its own tail switch, MN3a under MN1 and MN3b under MN2,
because the mirror-symmetric layout places each tail in the diffusion
between its pair device and its switch, where no wire can join the two
(see `Layout`_).

Every device is 0.45 um long and drawn either at the canvas minimum of
0.76 um or as one finger of the largest single width (1.32 um NMOS, 1.135
um PMOS). The cell has 21 devices in 21 fingers, 10 NMOS and 11 PMOS.

.. list-table::
   :header-rows: 1
   :widths: 12 8 24 10 46

   * - Device
     - Type
     - Drain, gate, source
     - Width (um)
     - Reason
   * - MP1, MP2
     - PMOS
     - P (N), EN, VDD
     - 0.76
     - precharge; at the minimum they return P and N to 99 % of VDD
       within 0.43 ns of EN falling at ss, and put the least capacitance
       and EN coupling on P and N
   * - MP3
     - PMOS
     - P, EN, N
     - 0.76
     - equaliser; it only evens out what the precharge leaves
   * - MN1, MN2
     - NMOS
     - P (N), N (P), tailp (tailn)
     - 0.76
     - the deciding pair; the minimum area has the largest mismatch
       (delvto sigma 12 mV on each device)
   * - MP4, MP5
     - PMOS
     - P (N), N (P), VDD
     - 0.76
     - restore the side that stays high; minimum for the same reason, and
       equal so that neither side is favoured
   * - MN3a, MN3b
     - NMOS
     - tailp (tailn), EN, VSS
     - 0.76
     - tail switches, one for each side; a wider tail gains little speed
       and lets the side that stays high dip closer to the first
       inverters' switching point (see `Sizing`_)
   * - MN4, MP6 and MN7, MP9
     - inverters
     - p1 (n1), P (N)
     - 0.76 and 0.76
     - first stage; the least gate load on P and N
   * - MN5, MP7 and MN8, MP10
     - inverters
     - p2 (n2), p1 (n1)
     - 0.76 and 0.76
     - second stage; isolates the first from the output stage
   * - MN6, MP8 and MN9, MP11
     - inverters
     - Q (qdummy), p2 (n2)
     - 1.32 and 1.135
     - output stage; one finger of the largest widths, as zi_inv_1, for
       up to 50 fF on Q


Sizing
======

The bit must be set by random mismatch and by no systematic imbalance. The
figures below come from sizing runs on the schematic (run puf-sizing-r1),
and each table names its corner. That schematic had one tail switch MN3
shared by MN1 and MN2. The split into MN3a and MN3b came with the layout,
and its figures on the extracted cell are given under `Layout`_ and
`Monte Carlo`_. An offset source in series with the gate
of MN1 was swept, and a bisection on its value found the point where the
decision changes, to 73 µV for the mismatch samples (seeds 1 to 100) and
to 3 µV or finer for the others. These decks are not part of the
repository.
``tests/test_puf_benches.py`` checks the effect of the load on Q again:
10 aF on P or on N must decide the nominal cell the same way with 1 aF and
with 50 fF on Q.

.. list-table:: Sensitivity of the decision, run puf-sizing-r1, tt
   :header-rows: 1

   * - Imbalance
     - Offset at MN1's gate that balances it
   * - mismatch, 100 samples
     - sigma 21.7 mV, mean 0.28 mV
   * - 1 fF more on P
     - 85.7 mV
   * - 0.1 fF more on P
     - 8.98 mV
   * - 10 aF more on P
     - 0.90 mV
   * - 50 fF on Q, against 1 aF
     - less than 0.1 µV

The 10 aF that the balance check accepts is 0.04 sigma, which moves the
ones fraction by about 1.7 %. The output load is invisible because the
pair decides within about 0.4 ns of EN rising, before the chain has
switched.

The nominal cell with an offset resolves in a time that grows by 0.127 ns
for each tenfold reduction of the offset. The resolution time runs from EN
at 50 % until P and N are 90 % of VDD apart.

.. list-table:: Resolution time of the nominal cell with an offset, run puf-sizing-r1, tt
   :header-rows: 1

   * - Offset
     - Resolution time (ns)
   * - 10 mV
     - 0.430
   * - 1 mV
     - 0.557
   * - 0.1 mV
     - 0.684
   * - 10 µV
     - 0.812
   * - 1 µV
     - 0.937 to 0.942

Neither the sign of the offset nor the load on Q changes these times by
more than 6 ps down to 1 µV.

While the pair decides, the side that stays high dips before MP4 or MP5
restores it. The dip is deepest at fs_3v0_m40, where the first inverter
also switches lowest (1.14 V). The table gives the lowest level of that
side at tt with 10 mV of offset and no load, and at fs_3v0_m40 with 1 µV
and 50 fF on Q. With the chosen tail and an offset of 10 mV or 1 µV, Q
stayed within 1.2 mV of 0 V at all nine corners and both loads.

.. list-table:: Tail width, run puf-sizing-r1
   :header-rows: 1

   * - MN3
     - Resolution, tt, 10 mV (ns)
     - Lowest level of the high side, tt, 10 mV (V)
     - Lowest level of the high side, fs_3v0_m40, 1 µV (V)
   * - 0.76 um (chosen)
     - 0.430
     - 1.64
     - 1.24
   * - 1.32 um
     - 0.410
     - 1.55
     - 1.20
   * - 2 × 1.32 um
     - 0.396
     - 1.48
     - 1.17

In the same run, after a decision, EN falling returns the fallen side to
99 % of VDD in 0.27 ns at tt, 0.43 ns at ss and 0.19 ns at ff, and Q
with 50 fF reaches 10 % of VDD 0.53 ns, 0.79 ns and 0.39 ns after EN at
50 %.


Static supply current
=====================

The bench ``zidra/char/puf_static.py`` is the [[bench]] puf_static of the
locked row puf_static_current (at most 1 uA, at all nine corners). It
measures the supply current with EN low, and with EN high in each of the
two decided states. Each state is forced by 0.5 fF more on one side, 50
times the 10 aF that the balance check accepts and over 100 times the
layout's own offset (see `Balance`_).
A transient takes EN high and runs 5 ns past the end of its edge. The
transient's own supply current is useless at this level, because its solver
tolerance leaves nanoamperes to microamperes of residue against picoamperes
of leakage. The current is therefore taken from an operating point with EN
high, started from the transient's final P and N by .nodeset, and the bench
fails if that operating point leaves the transient's state by more than
10 % of VDD. idd_ua is the largest of the three currents, printed in uA, so
the bench is listed with as_printed = ["idd_ua"].

.. list-table:: Supply current in uA, signoff sim on the schematic, run puf-sim-r1
   :header-rows: 1

   * - Corner
     - EN low
     - EN high, Q = 1
     - EN high, Q = 0
   * - tt
     - 1.166e-06
     - 1.641e-06
     - 1.641e-06
   * - ss
     - 9.421e-05
     - 1.317e-04
     - 1.317e-04
   * - ff
     - 6.707e-06
     - 8.743e-06
     - 8.743e-06
   * - fs_3v0_m40
     - 2.492e-08
     - 3.640e-08
     - 3.634e-08
   * - fs_3v0_125
     - 2.969e-04
     - 4.470e-04
     - 4.470e-04
   * - sf_3v0_m40
     - 2.780e-07
     - 3.650e-07
     - 3.650e-07
   * - sf_3v0_125
     - 3.737e-04
     - 5.263e-04
     - 5.263e-04
   * - ff_3v6_125
     - 1.161e-03
     - 1.726e-03
     - 1.726e-03
   * - fs_3v6_125
     - 3.610e-04
     - 5.511e-04
     - 5.511e-04

The worst is 1.73 nA at ff_3v6_125. Both decided states draw the same
current, because the two sides are the same devices. In run
puf-sizing-r1, a transient with reltol 1e-7, abstol 1e-16 A and 10 ps
steps, averaged over the last nanosecond, gave 1.639 pA at tt and
1.726 nA at ff_3v6_125, which agrees with the operating points.

On the extracted cell, idd_ua is the following (signoff's spec check, run
puf-layout-r4). The worst is again at ff_3v6_125, 1.66 nA.

.. list-table:: idd_ua on the extracted cell, run puf-layout-r4
   :header-rows: 1

   * - Corner
     - idd_ua
   * - tt
     - 1.074e-06
   * - ss
     - 1.310e-04
   * - ff
     - 2.740e-06
   * - fs_3v0_m40
     - 3.500e-08
   * - fs_3v0_125
     - 4.451e-04
   * - sf_3v0_m40
     - 1.352e-07
   * - sf_3v0_125
     - 5.134e-04
   * - ff_3v6_125
     - 1.662e-03
   * - fs_3v6_125
     - 5.448e-04

The [[fault]] puf_equaliser_short (``tests/faults/puf_equaliser_short.patch``)
joins P and N by a Metal1 wire between their straps and by one net in the
schematic, so lvs still passes. The extraction then has no net N, and the
bench ties its probe's n to p, so that both states run the same decks. In
signoff's faults check (run puf-layout-r4) the row caught it with 104.8 uA
to 351.4 uA over the nine corners, the most at ff.

With P and N shorted by 1 ohm, the pair settles at mid-rail with EN high,
and the bench reads 182 uA at tt, 96 uA at ss and 319 uA at ff (run
puf-sizing-r1). With
MP3's gate tied to VSS, so that the equaliser never turns off, it reads
81 uA, 46 uA and 133 uA. ``tests/test_puf_benches.py`` runs the shorted
case at tt.


Monte Carlo
===========

The bench ``zidra/char/puf_mc.py`` is the [[bench]] puf_mc of the locked
row puf_ones_fraction (mean of q between 0.40 and 0.60 over 200 samples at
tt, with 1 aF and 50 fF on Q). It is a command bench rather than a deck so
that it can reuse the project's netlist and ngspice helpers, check the
precharge and the decision in Python, and fail a sample that is undecided
instead of counting it as a 0. Signoff passes the sample's seed in the
header, which loads the HV devices from mos_tt_mismatch, and the load on Q
as SIGNOFF_CLOAD.

Each run is one sample. EN rises at 1 ns over 100 ps, and the transient
runs with 5 ps steps. Before EN rises, P and N must be above 90 % of VDD
and Q below 10 %. Five nanoseconds after EN at 50 %, p_minus_n_v is P
less N in V. q is 1 if it is at most -90 % of VDD, 0 if it is at least
90 % of VDD, and the sample fails otherwise. Q must then lie within 10 %
of VDD of q. t_resolve_ns is the time from EN at 50 % until P and N are
90 % of VDD apart.

.. list-table:: Monte Carlo on the schematic, tt, 200 samples, run puf-sim-r1
   :header-rows: 1

   * - Figure
     - 1 aF on Q
     - 50 fF on Q
   * - ones fraction
     - 0.55
     - 0.55
   * - p_minus_n_v
     - -3.3000 or 3.3000 in every sample
     - -3.3000 or 3.3000 in every sample
   * - t_resolve_ns, mean and sigma
     - 0.4225, 0.0719
     - 0.4225, 0.0720
   * - t_resolve_ns, least and greatest
     - 0.3347, 0.7486 (sample 110)
     - 0.3347, 0.7487 (sample 110)
   * - wall time on two cores
     - 97 s
     - 91 s

The two loads took 187 s together in one call of signoff sim on two
cores, and puf_resolution_time (below) reads the same 400 runs.

Every sample gives the same q at both loads, and no resolution time
differs by more than 0.5 ps between the loads. The 200 samples were run
again from the same decks with 2 ps and 1 ps steps. Every q agreed, and
every resolution time agreed within 6.3 ps. At 10 ps steps, sample 110
decides the other way, which is why the bench uses 5 ps. The resolution
time of sample 110 was also read from its waveform, written by wrdata and
interpolated in Python, and agrees to 0.1 ps.

On the extracted cell (signoff's spec check, run puf-layout-r4) the ones
fraction is 0.455 at both loads, and the 400 resolution times have a mean
of 0.498 ns, a sigma of 0.074 ns, and run from 0.383 ns to 0.809 ns
(sample 104, at both loads). The mismatch draws are not those of the
schematic's run, because the extracted netlist has one device more and
lists its devices in another order. The two ones fractions (0.55 and
0.455) lie 1.4 and 1.3 binomial standard deviations (0.035) from one half,
on either side. The trimmed layout's own offset, about 20 µV (see
`Balance`_), moves the expected fraction by well under 0.1 %.

The resolution time is judged by a row of the project's own, with the same
200 samples and loads: puf_resolution_time, at most 1.0 ns in every
sample. On the schematic with one shared tail, at 0.127 ns a decade from
0.430 ns at 10 mV, a sample needed an offset below 0.33 µV to take longer
than 1.0 ns, a chance of about 0.25 % in 200 samples. The extracted cell
is slower near balance (1.07 ns at about 1.3 µV, see `Balance`_), so at
the same slope an offset below about 5 µV exceeds 1.0 ns. That is 2e-4
sigma, a chance of about 3 % that one of 200 samples does. The 200 fixed
samples of the row take at most 0.809 ns. Twice the 10 mV figure would
have been too close on the schematic already.


Layout
======

The cell is drawn with klayout.db on the template's frame by
``zidra/cells/zi_puf_1.py``, because flexcell's column placer cannot draw
a cross-coupling that crosses the centre line in poly. It is 13.44 um (28
sites) wide and 62.09 um2 in area. P's half is drawn and mirrored about
the centre line at x = 6.35 um, and the gate of the equaliser MP3 lies on
that line. The columns of P's half, from the cell's left edge, are:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Column
     - PMOS row
     - NMOS row
   * - Q's inverter (MP8, MN6)
     - Q, gate p2, VDD
     - Q, gate p2, VSS
   * - p2's inverter (MP7, MN5)
     - p2, gate p1, VDD
     - p2, gate p1, VSS
   * - p1's inverter (MP6, MN4)
     - p1, gate P, VDD
     - p1, gate P, VSS
   * - sd-5
     - P (drain of MP1)
     - VSS (source of MN3a)
   * - gate -4
     - MP1, EN
     - MN3a, EN
   * - sd-3
     - VDD
     - tailp, without a contact
   * - gate -2
     - MP4, N
     - MN1, N
   * - sd-1
     - P
     - P
   * - gate 0, on the centre line
     - MP3, EN
     - none

.. figure:: zi_puf_1.png

   zi_puf_1 in the kit's layer colours, written by
   ``python -m zidra.views.picture build/gds/zi_puf_1.gds doc/zi_puf_1.png
   --height 560`` from the layout of commit 80f0cd0.

N's half is the mirror image, with qdummy in place of Q, and EN's pin
stands at the right end. The inverters' inputs and the wire from P's strap
to its first inverter run in Metal1 at 2.45 um, across supply columns
only.

The cross-coupling leaves each gate line of the pair in poly. The gate of
MP4 and MN1 (N) branches across the centre line at 1.43 um to a contact on
N's strap, and the gate of MP5 and MN2 (P) branches at 1.91 um to a
contact on P's strap. Each branch passes under the other node's strap. The
two branches, at two heights, are the only shapes that break the mirror,
since two nets can't cross the centre line at one point in one layer.
``tests/test_puf_layout.py`` checks that every layer under the shield is
its own mirror image apart from Cont, GatPoly and Metal1 inside the band of
the branches.

EN's gate contacts lie at 3.0 um on the gates of MP1 and MN3a, MP3, and
MP2 and MN3b. A Metal2 line joins them, two Via2 lift it to a Metal3 line,
and the Metal3 line runs to the right end, where it drops to EN's pin, a
Metal1 bar on the 13.20 um track. Q's pin is the output strap at the left
end, on the 0.24 um track. Both pins lie outside the shield.

The shield is a Metal2 plate from x = 2.685 um to 10.015 um, 0.1 um past
the first inverters on both sides, and 0.12 um inside the row's top and
bottom edges. It has a slot 0.25 um wide around EN's Metal2 line and is
tied to the VSS rail by nine Via1. The generator's ``obstruction()``
returns the plate's rectangle, and ``zidra/views/lef.py`` adds it to the
macro's OBS on Metal2 and Metal3, so a router can't place either layer
over P, N or the first inverters.

The 0.12 um inset is half of M2.e: Metal2 keeps 0.24 um beside a line
wider than 0.39 um over a parallel run of more than 1.0 um (SG13G2 Layout
Rules, section 5.17, Metal(n)). Two zi_puf_1 in neighbouring rows, mirrored
about the rail they share, hold their plates 0.24 um apart over the plate's
whole width. ``tests/test_puf_layout.py`` stacks two cells across each rail
and fails if any two Metal2 edges of the pair lie closer than 0.24 um over
a run of more than 1.0 um.

The kit's KLayout deck misses this space between two wide lines. In probe
m2e-probe-r1 the deck's M2.e statements gave a marker for a 0.2 um line
0.21 um from a 1 um line, and none for two 1 um lines 0.21 um apart.
Signoff's drc, abutment and routed checks run that deck, and they passed
with the plates of two stacked cells 0.21 um apart. A KLayout script, not
committed, that applies M2.e as the rule reads found 7 places in signoff's
abutment array of that layout (run abutment-m2e-r1) and none in the array
of the layout as committed (run abutment-m2e-r2). The routed block is in
zidra_core block, Checks.

P and N are labelled on their poly branches. Magic reads such a label as a
net name, and signoff's extraction names the inner nets in lower case (p
and n), so the benches and the balance check read net names without
regard to case.

In signoff's drc, abutment, lvs, pex, lef and original checks the cell
passed every item (run puf-layout-r5, the layout as committed). Run
puf-layout-r4, whose figures this document quotes, was made on the layout
with the plate 0.105 um inside the row edges. Run puf-layout-r5 gave the
same capacitance on P and N for each counterpart of the table below (to
0.01 aF), the same ones fraction (0.455), the same least and greatest
resolution times (0.383 ns and 0.809 ns, sample 104) and the same worst
idd_ua (1.66 nA at ff_3v6_125). The other figures of run puf-layout-r4 were
not compared.


Balance
=======

``make balance`` runs ``zidra/measure/balance.py`` on
``build/extracted/zi_puf_1.spice`` before signoff, and fails if the summed
capacitance on P and on N differs by more than 10 aF. The routed block
runs it on its own extraction.

.. list-table:: Extracted capacitance on P and N in aF, run puf-layout-r4
   :header-rows: 1

   * - To
     - P
     - N
     - P less N
   * - EN
     - 429.89
     - 429.93
     - -0.04
   * - VDD
     - 599.77
     - 577.87
     - +21.90
   * - VSS
     - 1016.05
     - 1038.72
     - -22.67
   * - the other node
     - 467.57
     - 467.57
     - 0
   * - own first inverter's output (p1, n1)
     - 166.77
     - 166.22
     - +0.55
   * - other first inverter's output
     - 2.11
     - 1.97
     - +0.14
   * - own tail
     - 4.22
     - 3.93
     - +0.29
   * - total
     - 2686.38
     - 2686.21
     - +0.17

The balance check reports the same totals. The breakdown comes from a
second sum of the same capacitor lines by counterpart net, made for this
table. The P branch lies nearer EN's contacts and the NWell, and the N
branch nearer the NMOS rows, so before the trims P coupled 8.03 aF more to
EN and, in total, 7.00 aF less than N (run puf-layout-r2). Magic couples
poly edges that face each other up to 8 um apart, and the P branch faces
the end of MP3's gate line, 0.79 um above it, while the N branch faces the
P branch. Raising EN's Metal2 line by 0.3 um or removing the shield moved
the EN term by less than 0.6 aF in two extractions of altered layouts,
which were not kept, so the term lies in the poly and Metal1 below.

Two trims, returned by ``trims()`` in the generator and allowed by the
mirror test, even both figures. EN's pad on N's side (gate 4) reaches
0.035 um further down toward N's wire, which adds EN coupling to N, and
P's wire widens by 0.155 um downward between gates -4 and -2, which adds
to P's total. Both were set from the extraction: the EN term went from
+8.03 aF to -0.04 aF and the total from -7.00 aF to +0.17 aF. The trims
also leave room for the block, where the rows above and below move P and N
by a few attoFarads (zidra_core block, Checks).

The study ``zidra/study/puf_offset.py`` measures the layout's own offset
on the nominal extracted cell. It adds capacitance to ground on N
(positive) or on P (negative) and finds by bisection, in 16 steps between
-500 aF and +500 aF, the value at which the decision changes. The trimmed
cell changes at +0.08 aF at tt and at +0.04 aF to +0.05 aF at fs_3v0_m40
(run puf-offset-r2, ``doc/reports/puf_offset.jsonl``), where the untrimmed
one changed at +3.90 aF and +3.81 aF (run puf-offset-r1). With the split
tails, 0.13 fF balanced 30.05 mV of offset at MN1's gate at tt (run
puf-views-1), about 0.23 V for each femtofarad, so the trimmed cell's own
offset is about 20 µV. The 10 aF that the balance check accepts is about
2.3 mV, 0.1 of the 21.7 mV sigma measured on the one-tail schematic. The
mismatch sigma of the split-tail pair was not measured again. The same search on the schematic gives +0.03 aF.

Just either side of the change (±0.015 aF, about ±3.5 µV) the nominal
cell decides in 1.07 ns to 1.09 ns at tt and 0.96 ns to 1.03 ns at
fs_3v0_m40, with 5 ps steps (run puf-offset-r2); at 1 ps steps the tt
figures moved by up to 0.1 ns in run puf-offset-r1. The side that stays
high dips to 1.39 V at tt and 1.19 V at fs_3v0_m40, 91 mV and 68 mV above
its first inverter's threshold (1.30 V and 1.13 V, from a DC sweep of the
first inverters). Q stays within 1 mV of 0 V when it stays low. When it
rises it first dips by at most 74 mV
below 0 V (34 mV with 50 fF on Q).


Views
=====

Liberty
-------

``zidra/char/puf.py`` characterises the cell from its extracted netlist
for ``make lib``, at tt, ss and ff and on the delay grid of the other cells
(5 slews from 20 ps to 3.5 ns, 5 loads from 2 fF to 200 fF). The Liberty
describes the cell by a state table on the internal node P, and Q has the
state function !P.

.. list-table:: State table of zi_puf_1
   :header-rows: 1

   * - EN
     - P
     - Next P
     - Meaning
   * - L
     - \-
     - H
     - precharged
   * - H
     - L
     - L
     - a decided 1 is held
   * - H
     - H
     - X
     - decided 0, or not yet decided

The rows hold levels only, so that no row of an edge overlaps a row of a
level. The table never gives a known bit after EN rises, and the Liberty
has no delay for that edge. Only EN falling with a 1 stored moves Q in a
known way, and that arc is combinational and positive_unate with a fall
table alone.

.. list-table:: Liberty entries and their runs
   :header-rows: 1
   :widths: 30 70

   * - Entry
     - Run
   * - EN to Q, cell_fall and fall_transition
     - EN falls from the state P = 0 V, N = VDD, set by ``.ic`` with EN
       high, at every slew and load of the grid
   * - Q internal_power, fall_power
     - the same runs
   * - Q internal_power, rise_power
     - EN rises with 0.075 fF more on N, so that P falls and Q rises, at
       every slew and load
   * - EN internal_power when !Q
     - EN rises with 0.075 fF more on P, and EN falls from P = VDD,
       N = 0 V, both at the lightest load and every slew
   * - EN rise_capacitance and fall_capacitance
     - charge from EN over the swing at the centre slew (300 ps), the
       larger of the two runs of each edge
   * - leakage_power when !EN, EN*Q and EN*!Q
     - one operating point with a copy of the cell for each state, the EN
       high states held by ``.nodeset``; cell_leakage_power is their mean

Energies are the supply's, less the leakage over the run and less the
load's CV² where Q rises. Each run fails unless Q starts and ends within
2 % of VDD of its level, P and N end within 10 % of VDD of their rails, and
Q stays below 10 % of VDD on the edges that leave it low. The leakage fails
if its operating point loses the state.

The energy of a decision depends on the offset that decides it, so the
imbalance of 0.075 fF was chosen for its energy. In run puf-views-1, 200
mismatch samples (seeds 1 to 200) of the schematic at tt, 20 ps and 2 fF
drew a mean of 265 fJ on EN rising (median 253 fJ, from 195 fJ to
477 fJ). The nominal schematic draws 282 fJ with 0.05 fF on one side,
265 fJ with 0.075 fF and 244 fJ with 0.13 fF. With no imbalance, solver
residue decides it at 712 fJ, and on the extraction its own imbalance
decides it at 371 fJ.

.. list-table:: Liberty figures from the extraction, run puf-views-3
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - EN to Q fall delay, 80 ps and 10 fF (ps)
     - 277.5
     - 418.4
     - 204.4
   * - EN to Q fall delay, 3.5 ns and 200 fF (ps)
     - 1365
     - 1690
     - 1193
   * - EN capacitance, rise and fall (fF)
     - 12.05, 12.03
     - 11.72, 11.70
     - 12.44, 12.42
   * - leakage, EN low (pW)
     - 2.62
     - 297.7
     - 7.57
   * - leakage, EN high, either bit (pW)
     - 3.54
     - 392.9
     - 9.87
   * - energy of EN falling with Q = 1, 20 ps and 2 fF (fJ)
     - 192.6
     - 155.8
     - 237.3
   * - energy of EN rising to Q = 1, 20 ps and 2 fF (fJ)
     - 276.6
     - 213.8
     - 373.5
   * - energy of EN rising with Q left low, 20 ps (fJ)
     - 268.4
     - 204.8
     - 366.0

Verilog model
-------------

``zidra/views/verilog.py`` writes the model from the schematic's ports and
the typical Liberty.

.. code-block:: verilog

   module zi_puf_1 (EN, Q);
     input EN;
     output Q;
     parameter [0:0] BIT = 1'bx;
     assign Q = EN & BIT;
     specify
       (negedge EN => (Q : 1'b0)) = 0.277;
     endspecify
   endmodule

Q is 0 while EN is low and the parameter BIT while EN is high. BIT is
unknown unless an instance sets it, so that a block simulation shows every
result that depends on an unset bit as x. A testbench that needs known
bits, for example to model one chip's response, sets BIT on each instance
(``zi_puf_1 #(.BIT(1'b1)) bit3 (...)`` or a defparam). The specify delay is
the typical Liberty's EN to Q fall at 80 ps and 10 fF. The model gives no
delay for EN rising, as the Liberty has none, so Q takes BIT at once. A
design must allow the resolution time (1 ns at tt, 1.31 ns at ss, run
puf-stability-r2, and more than 1 ns at the 3.0 V, 125 C corners, which
no project run has measured) and the output chain before it samples Q.

Signoff
-------

The [[cell]] entry of zi_puf_1 gives signoff's logic check its own
vectors and a power-up state.

.. list-table:: Vectors of the logic check
   :header-rows: 1

   * - Step
     - EN
     - Q expected
   * - 0
     - 1
     - 1, from start (P = 0 V, N = VDD)
   * - 1
     - 0
     - 0
   * - 2
     - 1
     - not judged
   * - 3
     - 0
     - 0
   * - 4
     - 1
     - not judged
   * - 5
     - 0
     - 0

Signoff takes the start state as state 0 of the Liberty, which is P = 0,
so the Liberty gives Q = 1 at step 0 and Q = 0 at every step with EN low.
The arcs check finds the EN to Q fall in the step from 0 to 1 and
simulates it again from the same start, with the same ``.ic`` as the
characterisation.

In run puf-views-3, the Liberty above was added to a copy of the committed
libraries, and signoff's logic, liberty and arcs checks were run on that
copy with the extraction of the current layout. The liberty check and
every arcs item of zi_puf_1 passed: the fall delay and slew at tt, ss and
ff, the EN capacitance, and the leakage with EN low and with Q = 1. The
logic check passed against the Liberty at tt, ss and ff, and failed against
the Verilog model at all nine corners, because the model gives Q only one
known level. The energies were not simulated, because the extraction
decided 0 at step 2 and signoff pairs a rise of Q with its fall. The
signoff run of the project with these views and the trimmed layout (run
puf-layout-r4) gave the same liberty and logic results: 96 liberty items
passed, and the logic items of zi_puf_1 against the Verilog model stand on
the 'tool:' row ``zidra:logic:zi_puf_1/*/verilog/Q``. Of 120 arcs items, one
failed: at ss the energy of EN rising to Q = 1 reads 577.1 fJ in signoff's
run against 365.4 fJ in the Liberty. The trimmed nominal cell has almost
no offset, so signoff's run decides late by solver residue and draws more,
while the Liberty takes the imbalance of 0.075 fF that gives the mean of
200 mismatch samples. The 'tool:' row zidra:arcs:zi_puf_1/*/energy/Q holds
it, and ``tests/test_char_puf.py`` compares the Liberty's energy with one
separate transient.


Stability across corners
========================

The study ``zidra/study/puf_stability.py`` runs the same 200 mismatch
samples at tt, ss and ff and counts the bits that keep their tt value at
the other two corners. A bit that flips between corners fails no row of
the specification, and the study lists it. ``make study STUDY_RUN=r2``
runs it as puf-stability-r2 on the extracted netlist
``build/extracted/zi_puf_1.spice`` and writes
``doc/reports/puf_stability.jsonl``. A missing netlist stops the study
with an error.

The samples are drawn by ngspice from the kit's mismatch sections, as
signoff draws the samples of puf_ones_fraction. At each corner the LV and
HV MOS libraries are loaded from the section mos_tt_mismatch,
mos_ss_mismatch or mos_ff_mismatch. Each of these sets its corner's
process parameters and includes the same mismatch file, so the mismatch is
laid on the corner model. Resistors, capacitors and HBTs come from their
typical mismatch sections and diodes from the corner's own section.
Sample n is seeded with ``.option seed=n`` (1 to 200), the seeds of
signoff's samples, so the tt column is the sample set of puf_ones_fraction
at 50 fF on the same netlist. Because ngspice draws the values in netlist
order, one seed puts the same values on the same devices at every corner.
The study reads delvto, factuo, w and l of every device back from each run
and exits with an error if they differ between corners or repeat between
samples. Note that the extraction lists its devices in another order than
the schematic, so sample n of the extraction is not sample n of the
schematic.

The transient is that of puf_mc (EN rises at 1 ns over 100 ps, 5 ps
steps, 50 fF on Q), but P, N and Q are judged 3 ns after EN at 50 %
instead of 5 ns. A sample is decided, undecided (P and N less than 90 % of
VDD apart) or failed (an ngspice error, or a precharge, Q level or split
time outside puf_mc's checks). Undecided and failed samples are counted
and listed at their corner. A bit is stable when all three corners decide
it with its tt value, and flipped when a decided corner disagrees with a
decided tt. Any other sample is counted as not judged. The flipped samples
and the slowest sample of each corner are run again with 1 ps steps and
must give the same bits.

.. list-table:: Bits of the extraction, 200 samples, run puf-stability-r2
   :header-rows: 1

   * - Corner
     - VDD (V), temperature (°C)
     - Decided bits
     - Ones fraction
     - Resolution time, mean and greatest (ns)
     - Q from its rail at 3 ns, greatest (mV)
   * - tt
     - 3.3, 25
     - 200
     - 0.455
     - 0.498, 0.809 (sample 104)
     - 0.6
   * - ss
     - 3.0, 125
     - 200
     - 0.445
     - 0.756, 1.308 (sample 104)
     - 55.4
   * - ff
     - 3.6, -40
     - 200
     - 0.46
     - 0.366, 0.537 (sample 142)
     - 0.0

The tt row agrees with signoff's spec check on the same extraction (run
puf-layout-r4, above) in the ones fraction, the mean resolution time and
the slowest sample. In run puf-stability-r2, 185 of the 200 bits keep
their tt value at ss and ff and 15 flip. No sample is undecided or failed,
and no bit differs from tt at both ss and ff. The flipped samples resolve
at tt in 0.57 to 0.81 ns against a mean of 0.50 ns, so they are the
samples with the smallest offsets. The report gives each flipped sample's
P less N and resolution time at every corner. P less N is VDD or -VDD in
every decided sample.

.. list-table:: Flipped bits, run puf-stability-r2
   :header-rows: 1

   * - Bit at tt, ss, ff
     - Samples
   * - 1, 0, 1
     - 38, 104, 145, 160, 197
   * - 0, 1, 0
     - 49, 135, 163
   * - 0, 0, 1
     - 12, 25, 73, 101
   * - 1, 1, 0
     - 34, 50, 142

The extraction is named in the report by the first 12 digits of its SHA-1
(681d7abd9763). The 600 transients took 125 s on three processes, about
0.6 s each, of which about half is spent loading the models. With 1 ps
steps the 15 flipped samples gave the same bits, and no resolution time
moved by more than 13 ps. On the extraction before the trims (run
puf-stability-r1, 182 bits stable), run puf-stability-r1-5ns judged the
netlist at 5 ns, as puf_mc does, and gave the same bit and the same split
time in all 600 transients in 147 s. Its report is not kept.
