======================
Zidra characterisation
======================

Zidra's Liberty is measured by the project's own ngspice runs on the
netlists that ``signoff extract`` writes into ``build/extracted/``. These are
the netlists that signoff simulates in its logic and arcs checks, so the
tables and signoff's fresh runs see the same devices and the same wiring
capacitance. ``make lib`` runs ``zidra.char.characterise``, which writes one
Liberty file for each characterised corner into ``build/lib/`` and a JSON
summary of every figure into ``build/char/``. ``make views`` copies the
Liberty files to ``lib/``, where they are committed. signoff's rebuilt check
compares the committed and the rebuilt files.


Corners
=======

The model sections are those that signoff loads for the same corner:
``mos_<process>`` from cornerMOShv.lib and cornerMOSlv.lib, res_typ, cap_typ,
hbt_typ and the matching diode section, with the kit's .spiceinit and its
OSDI models. Corners are read from ``signoff/zidra.limits.toml``, so a corner
has one definition in the project.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Liberty
   * - tt
     - mos_tt
     - 3.3
     - 25
     - ``lib/zidra_tt_3p30V_25C.lib``
   * - ss
     - mos_ss
     - 3.0
     - 125
     - ``lib/zidra_ss_3p00V_125C.lib``
   * - ff
     - mos_ff
     - 3.6
     - -40
     - ``lib/zidra_ff_3p60V_m40C.lib``

The six skewed and leaky corners of the limits file have no Liberty. signoff
runs the logic check at all nine, and their specification rows are judged by
their own benches.


Runs
====

Every ngspice run is one process with one thread (``set num_threads=1``) in
a folder of its own under ``$ZIDRA_RUNS/RUN/CORNER/JOB``. ``$ZIDRA_RUNS``
defaults to ``$TMPDIR/zidra-runs`` and must lie outside ``build/``, because
every signoff fault copies the build. ``make lib`` names its run after a hash
of the checkout's path, so that two checkouts never share a folder. A pool of as many workers as the
process may use (``nproc``) runs the jobs. One job is one input edge at one
input slew, and it runs the five loads as five transients in one ngspice
process. Every limit is a count: five slews, five loads, one operating point
for each input state. No run is stopped on time.

A job fails, and ``make lib`` fails with it, when ngspice exits with a
non-zero status, when its output holds an error or a failed measure, when a
measure that the job asked for is missing or is not a number, or when the
output has not settled within 2% of its rail at the end of the transient.
A leakage that flows back into the supply by more than 1 fW also fails.
Smaller negative leakage is read as zero, which is the case for zi_tie,
whose junctions all sit at zero bias.


Measurements
============

The Liberty thresholds and the input waveform match what the figures mean,
so that a table entry and a fresh simulation of the same point agree.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - Input edge
     - a straight ramp from rail to rail, whose full swing lasts the input
       slew divided by 0.6, so that its 20% to 80% time equals the slew
   * - Delay
     - 50% of VDD on the input to 50% on the output
       (``input_threshold_pct_*`` and ``output_threshold_pct_*`` are 50)
   * - Output slew
     - 20% to 80% of VDD on the output, unscaled
       (``slew_lower_threshold_pct_*`` 20, ``slew_upper_threshold_pct_*`` 80,
       ``slew_derate_from_library`` 1)
   * - Pin capacitance
     - charge delivered by the input source from the start of the edge until
       the output has settled, divided by VDD, at the centre point of the
       grid (300 ps, 30 fF); ``rise_capacitance`` and ``fall_capacitance``
       are the two input edges and ``capacitance`` their mean
   * - Leakage
     - VDD times the supply current at a DC operating point, for every input
       state; ``cell_leakage_power`` is their mean
   * - Internal energy
     - energy from VDD from the start of the input edge until the output has
       settled, less the leakage over that time, and less the load's
       C·VDD² where the output rises; ``rise_power`` and ``fall_power`` are
       indexed by the output edge

A delay can be negative at a slow input ramp and a light load, because the
switching point of zi_inv_1 lies below mid-rail (its PMOS is the weaker
device). Such entries are kept. The output fall of zi_inv_1 draws charge
back into VDD through the PMOS gate capacitance as the input rises, so its
``fall_power`` is negative and the sum of rise and fall is the energy of one
cycle.

Where a cell has several side states for an arc, every state is simulated,
and each table point takes the delay, slew and energy of the state with the
greatest delay. The tables then carry no ``when``, and signoff's arcs check
compares each delay with the slowest side state.


Index grid
==========

Every delay, slew and energy table is 5 by 5 and uses one grid at all three
corners.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Index
     - Points
     - Reason
   * - Input slew (ns)
     - 0.02, 0.08, 0.3, 1.0, 3.5
     - from the fastest output edge at ff (11 ps for zi_inv_1 at 2 fF) to
       the slowest at ss (3.2 to 3.3 ns for zi_inv_1 rising into 200 fF),
       both from run char-r3, with the points closer at the fast end, where
       delay bends most against input slew
   * - Load (pF)
     - 0.002, 0.01, 0.03, 0.08, 0.2
     - from a bare output through about fifteen zi_inv_1 inputs (5.5 fF each
       at tt in run char-r3, 80 fF) to about 120 fF more of block wiring;
       delay is close to linear in load, so the points are spread
       geometrically

The largest load is each output's ``max_capacitance``, and the largest slew
is ``default_max_transition`` and each pin's ``max_transition``.


Flip-flops
==========

``zidra.char.sequential`` characterises zi_dicetspc_1 on its extracted
netlist in the same runs as the other cells. Its cell group holds an ``ff``
group (``IQ``, ``IQN``) with next_state "D" and clocked_on "CLK", and Q's
function is "IQ".

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Pin
     - Tables
   * - Q
     - a rising_edge arc from CLK (non_unate), delay and slew 5 by 5 in
       clock slew and Q load on the grid above; internal power holding the
       whole energy of a capturing edge, less leakage and the load's CV²
   * - D
     - setup_rising and hold_rising, rise and fall constraints, 3 by 3 in
       data slew and clock slew (0.02, 0.3 and 3.5 ns); internal power per D
       edge with CLK low and with CLK high
   * - CLK
     - ``clock : true``; min_pulse_width, rise for the high pulse and fall
       for the low pulse, at clock slews of 0.02, 0.3 and 3.5 ns; internal
       power per CLK rise with D and Q steady at 0 and at 1, and one mean
       figure per CLK fall

A capture counts as good when Q's last 50 % crossing comes no later than
10 % past the table's own clock-to-Q delay for the same clock slew and 2 fF,
and the transient, which ends one such delay after that limit, leaves the
cell settled: Q and the latch nodes na, nb, nc and nd within 10 % of VDD of
their levels and, after a capture of 1 with CLK high, node x no higher than
5 % of VDD. The last condition is needed because y floats while CLK is high.
A data edge just after the clock edge can leave x a few tenths of a volt up,
and M5 then drains y until the latch turns over, up to microseconds later.
At tt with D and CLK slews of 300 ps, a hold of 50 ps left x at 0.59 V and Q
fell about 90 ns after the edge (scratch run x-tail-r1). At ss, x at 0.29 V
let y fall by 55 mV/us and x at 0.13 V by 5 mV/us (run x-tail-r2), and
CLK-high retention asks for 40 us. With these end conditions the tables stay
the same when each transient is lengthened by 8 ns with CLK high at the same
time step: all eight searches at tt and the hold of D falling at ss and ff
were run so (scratch run settle-r1), at about 1.5 times the processor time.
Setup, hold and each pulse width are the least separation that still gives a
good capture, found by bisection in at most 8 steps on transients of at most
40 ns, and the table takes the passing end of the last bracket. A bisection
that would need more steps stops the run. Most points start from a
neighbouring point's result with fewer steps, and all the searches of one
table run in one ngspice process driven through its pipe. Setup and hold are
negative where the data edge may come after the clock edge.

signoff's arcs check simulates each constraint again at one grid point. It
requires the cell to work at the table value plus the larger of 5 %, 2 ps
and 3 % of C-Q, and to be disturbed at the table value less the larger of
30 %, 10 % of C-Q, 5 % of the ramp and 2 ps, where disturbed means a wrong
value, a larger glitch, or more than 1 % of push-out. With the criterion
above, every constraint of the three corners passed in run setuphold-r1.
The points it tested at tt were:

.. list-table:: Constraints tested by signoff at tt (ps)
   :header-rows: 1

   * - Constraint
     - Slews
     - Table
     - Works at
     - Disturbed at
   * - setup, D falling
     - CLK 20, D 300
     - 60.5
     - 84.7
     - -20.4
   * - setup, D rising
     - CLK 300, D 20
     - -270.1
     - -245.8
     - -351.1
   * - hold, D rising
     - CLK 20, D 300
     - 539.9
     - 566.9
     - 378.0
   * - hold, D falling
     - CLK 300, D 20
     - 130.5
     - 154.7
     - 49.6
   * - CLK high pulse
     - CLK 20
     - 774.6
     - 813.3
     - 542.2
   * - CLK low pulse
     - CLK 20
     - 470.4
     - 494.6
     - 329.3

The project's bench dice_setuphold (``zidra/char/dice_setuphold.py``, row
dice_setuphold_captures) tests every point of the setup and hold tables at
tt, ss and ff. Each of the 36 points of a corner is one transient on the
extracted netlist: a clocked write of the other value, CLK low for 2 ns, D
moved at the table value plus the same allowance as the arcs check, and CLK
held high for 8 ns after the capturing edge. A point fails if Q crosses back
after the push-out limit or the cell is not settled at the end by the
conditions above. In run setuphold-r1 no point failed at any of the three
corners.

Three choices differ from the combinational cells.

- Leakage is given for the four states of D and Q with CLK low only. With
  CLK high, x or y floats, and in a DC operating point two of the four
  states lose Q while ``D*CLK*Q`` draws 0.24 mW at tt as y settles at
  mid-rail and M7 fights M8 and M9. That figure is not a leakage of the
  working cell, so no CLK-high state is listed.
- Every measured clock edge starts from CLK high with a fast fall before
  it. The middle node ne of the equaliser floats while CLK is low, and its
  level comes from the preceding high phase. Started from set node levels
  instead, Q rose 20 ps to 28 ps late and missed signoff's tt delay check.
- The energy of a CLK fall is the mean over both stored values. After a
  capture of 1 the next fall costs 23 fJ more at tt than after a quiet rise,
  and no pin or state of the Liberty shows which one came before.

``make lib`` took 533 s on two cores (``taskset -c 2,3``, run ci-2c-14),
most of it the flip-flop's constraint searches, against 7.6 s for the
combinational cells alone (run ci-2c-1).

The flip-flop's figures are measured a second time in
``tests/test_char_sequential.py``. A hand-written deck
(``tests/cases/sequential/setup_fall_tt.sp``) sweeps the data edge in 5 ps
steps for D falling at tt (D 300 ps, CLK 20 ps, 2 fF) and finds the 10 %
push-out at 54.6 ps. The characteriser's full search gives 53.8 ps there
and the committed table, started from a neighbour, 60.5 ps. The test holds
them within 12 ps, and a rising D at the same point needs -261 ps, so a
swapped edge or a factor of two fails. The CLK pin capacitance (46.0 fF
rise, 43.8 fF fall at tt) is compared with the oxide capacitance of the 14
CLK-gated fingers (the first inverter of the clock buffer and the
equaliser) plus overlap and wiring, 56.6 fF, at ratios of 0.81 and 0.77
against a bound of 0.6 to 1.0.

At tt, Q rises into 200 fF with a slew of 3.8 ns (6.1 ns at ss), beyond
its max_transition of 3.5 ns, although its max_capacitance is the grid's
0.2 pF. A block that loads Q near that limit must take the slew from the
tables.


Verilog timing
==============

``zidra.views.verilog`` reads the typical Liberty that ``make lib`` has just
written and gives every combinational arc a specify path. Its rise and fall
delays are the ``cell_rise`` and ``cell_fall`` entries at the second slew
and the second load (80 ps, 10 fF), rounded to 1 ps. A non-positive delay
at that point stops the generator, because a Verilog path delay can't hold
it. A flip-flop gets a path from its clock edge to Q at the same point and a
``$setuphold`` check with the setup and hold at the second data and clock
slew (300 ps), each from its worse data edge. A clock arc without both
setup and hold stops the generator.


Results
=======

The figures below are from run char-r3, whose Liberty files are identical
to the committed ones.

.. list-table:: zi_inv_1
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Input capacitance of A (fF)
     - 5.52
     - 5.29
     - 5.79
   * - Leakage with A low (pW)
     - 0.52
     - 33.7
     - 0.04
   * - Leakage with A high (pW)
     - 0.45
     - 64.5
     - 2.23
   * - Rise delay at 80 ps, 10 fF (ps)
     - 122
     - 176
     - 94
   * - Fall delay at 80 ps, 10 fF (ps)
     - 53
     - 73
     - 40
   * - Rise slew at 80 ps, 10 fF (ps)
     - 117
     - 186
     - 80
   * - Fall slew at 80 ps, 10 fF (ps)
     - 48
     - 59
     - 43
   * - Rise plus fall energy at 20 ps, 2 fF (fJ)
     - 26.4
     - 23.4
     - 31.0

The kit's sg13g2_inv_1 is a 1.2 V thin-oxide cell, so the comparison below
shows the price of the 3.3 V thick-oxide devices rather than a choice
between the two. Delays and energy are interpolated bilinearly in each
library's tables at the kit's grid point of 96.6 ps and 23.4 fF. The
figures of zi_inv_1 are from run char-r3.

.. list-table:: zi_inv_1 at tt against sg13g2_inv_1 at its typical corner (1.2 V, 25 C)
   :header-rows: 1

   * - Figure
     - zi_inv_1
     - sg13g2_inv_1
   * - Area (um²)
     - 6.65
     - 5.44
   * - Input capacitance (fF)
     - 5.52
     - 2.87
   * - Leakage, mean of states (pW)
     - 0.48
     - 63.0
   * - Rise delay (ps)
     - 224
     - 127
   * - Fall delay (ps)
     - 89
     - 118
   * - Rise plus fall internal energy (fJ)
     - 34.1
     - 3.5


Second measurements
===================

Each kind of figure is measured once more at one point, by a deck of its
own in ``tests/cases/crosscheck/`` that shares no code with the
characteriser or by a calculation from the model card, on the same
extracted netlist of zi_inv_1. ``tests/test_char_crosscheck.py`` runs these
comparisons in every ``make test``. The figures below are from these
comparisons on the netlists and grid of run char-r3, and the characterised
figures are those of char-r3. The tolerances catch a factor of two, a
swapped edge and swapped state labels.

.. list-table::
   :header-rows: 1
   :widths: 18 22 24 16 20

   * - Figure
     - Point
     - Second measurement
     - Characterised
     - Agreement
   * - Pin capacitance of A
     - 300 ps, 30 fF, tt
     - 5.518 fF, small-signal AC input current at 100 kHz integrated over
       331 bias points from 0 V to VDD (``inv_cin_ac.sp``)
     - 5.519 fF rise, 5.518 fF fall
     - within 1%
   * - Pin capacitance of A
     - tt
     - 7.57 fF, oxide capacitance of both gates plus overlap and the
       extracted wiring of A, from toxo and lov of the model card
     - 5.519 fF
     - ratio 0.73, bound 0.55 to 1.0
   * - Rise plus fall energy
     - 20 ps, 200 fF, tt
     - 38.25 fJ, the output's own switched capacitance (3.51 fF from an AC
       sweep, ``inv_cout_ac.sp``) times VDD²
     - 37.51 fJ
     - within 5%
   * - Rise and fall delay
     - 80 ps, 30 fF, tt
     - 264.3 ps and 103.1 ps (``inv_delay_tt.sp``, its own source, load and
       measures)
     - 264.5 ps and 103.0 ps
     - within 3%; rise is 2.6 times fall, so a swapped edge fails
   * - Rise and fall slew
     - 80 ps, 30 fF, tt
     - 315.8 ps and 101.9 ps (same deck)
     - 316.7 ps and 102.1 ps
     - within 3%
   * - Leakage, A low and A high
     - ss
     - 33.73 pW and 64.50 pW, mean supply current of a transient before and
       after an input edge (``inv_leakage_ss.sp``)
     - 33.73 pW and 64.50 pW
     - within 2%; the states differ by 1.9 times
   * - Fall and rise delay
     - 20 ps, 200 fF, tt
     - 482 ps and 1372 ps, 0.69 R C with R = 0.75 VDD / I_on from a DC run
       of each device (``inv_on_current_tt.sp``)
     - 496 ps and 1442 ps
     - within 25%

At the lightest load (20 ps, 2 fF) the fast input kicks the output about
0.3 V past each rail through the gate-drain capacitance (to 3.60 V and
-0.28 V at tt on the netlist of run char-r3), and the devices return that
charge to the supplies. The sum of rise and fall energy there is 26.4 fJ in
run char-r3, 0.69 of C·VDD², and the test holds it between 0.5 and 1.0 of
that figure.
