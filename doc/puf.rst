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
When EN rises, the precharge and the equaliser turn off, the tail switch
MN3 turns on, and the cross-coupled NMOS pair MN1 and MN2 pulls P and N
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
The inner nets are P, N, tail, p1 and p2 (P's chain), and n1 and n2 (N's
chain). P falling gives Q = 1.

Every device is 0.45 um long and drawn either at the canvas minimum of
0.76 um or as one finger of the largest single width (1.32 um NMOS, 1.135
um PMOS). The cell has 20 devices in 20 fingers, 9 NMOS and 11 PMOS.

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
     - P (N), N (P), tail
     - 0.76
     - the deciding pair; the minimum area has the largest mismatch
       (delvto sigma 12 mV on each device)
   * - MP4, MP5
     - PMOS
     - P (N), N (P), VDD
     - 0.76
     - restore the side that stays high; minimum for the same reason, and
       equal so that neither side is favoured
   * - MN3
     - NMOS
     - tail, EN, VSS
     - 0.76
     - tail switch; a wider tail gains little speed and lets the side
       that stays high dip closer to the first inverters' switching point
       (see `Sizing`_)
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
and each table names its corner. An offset source in series with the gate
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
two decided states. Each state is forced by 0.5 fF more on one side, about
44 mV of offset, which outweighs the 10 aF that the balance check accepts.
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

The resolution time is judged by a row of the project's own, with the same
200 samples and loads: puf_resolution_time, at most 1.0 ns in every
sample. At 0.127 ns a decade from 0.430 ns at 10 mV, a sample needs an
offset below 0.33 µV to take longer than 1.0 ns. That is 1.5e-5 sigma, and
any of 200 samples falls below it with a chance of about 0.25 %. Twice the
10 mV figure (0.86 ns) would be exceeded by an offset below 4 µV, with a
chance of about 3 % in 200 samples, which is too close for a fixed limit.


Pending
=======

The layout, with the pair mirror-symmetric about its centre line and the
grounded Metal2 shield over P, N and the first inverters, comes with its
own issue, and the LEF then marks that area as an obstruction on Metal2
and Metal3. Both benches read P and N by name, so the layout must label
them. The balance check of the extracted capacitance on P and N (within
10 aF, on the lone cell and on the routed block), the Verilog model, the
Liberty with the arcs that the nominal netlist can give, the logic check
with Q judged only while EN is low, the planted fault of the shorted
equaliser, and a stability study of the bit over corners and supply are
not built yet.
Until the layout exists, signoff holds the schematic to
puf_static_current, puf_ones_fraction and puf_resolution_time.
