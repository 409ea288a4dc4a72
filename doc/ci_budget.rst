=========
CI budget
=========

CI must finish within 60 minutes on a machine with two cores, and the
project's goal is 45 minutes. The figures below are measured, not
estimated. They replace the estimate of the plan for the steps that exist
now, and every later cell, block or study item measures them again.


Measured runs
=============

Both runs used a fresh clone of commit e54ba97 (zi_inv_1, zi_tie, zi_tap,
zi_fill_1 and zi_fill_2, Liberty at tt, ss and ff), an empty ``HOME``, so
that the venv was built from nothing, and ``taskset -c 0,1``.

Run ci-2c-1 timed the make targets one after another in the order that
``make`` and ``make test`` run them.

.. list-table::
   :header-rows: 1

   * - Step
     - Target
     - Time (s)
   * - venv with the pinned packages
     - ``make venv``
     - 34.4
   * - layouts
     - ``make gds``
     - 1.9
   * - extraction (``signoff extract``)
     - ``make extract``
     - 1.8
   * - LEF
     - ``make lef``
     - 1.8
   * - characterisation and Liberty, three corners
     - ``make lib``
     - 7.6
   * - Verilog with specify delays
     - ``make verilog``
     - 2.5
   * - pytest, 273 tests
     - ``make pytest``
     - 6.6
   * - ``signoff run signoff/zidra.toml``
     - ``make signoff``
     - 22.6
   * - total
     -
     - 79.1

Run ci-2c-2 ran ``.ci/run`` whole. It took 83 s from start to end, and its
signoff run ended SIGNOFF OPEN with only the routed and spec items open.
The lock item was not applicable there, because a clone outside the working
tree has no ``../shared/lock``.

Run ci-2c-3 ran ``.ci/run`` whole in the same way on a fresh clone of commit
2d1b250, after the template moved to the 4.62 um row (339 tests). It took
78 s and ended SIGNOFF OPEN with the same open items. The steps of that run
were not timed one by one.

Run ci-2c-4 ran ``.ci/run`` whole in the same way on a fresh clone of commit
3beed4d, with zi_dicetspc_1 drawn (42 fingers in its extracted netlist),
its write-margin and spacing benches and four planted faults (483 tests).
It took 229 s and ended SIGNOFF OPEN with routed, liberty, arcs and spec
open. Signoff's checks run in parallel, and the times it printed for them
overlap.

.. list-table:: Signoff checks in run ci-2c-4
   :header-rows: 1

   * - Check
     - Time (s)
   * - faults (four patched copies, each rebuilt with ``make gds extract``)
     - 100
   * - logic (46 items, nine corners)
     - 66
   * - spec (dice_write at seven corners, dice_spacing once)
     - 35
   * - arcs
     - 34
   * - abutment
     - 26
   * - drc
     - 15

The characterisation of zi_inv_1 is 30 ngspice jobs of five transients each
(two input edges, five slews, three corners) and three operating points
for each of the two logic cells. It uses 7.6 s of the 45-minute goal. The
venv takes the largest share today. Setup and hold tables, critical
charges and the Monte Carlo rows, which the plan prices at most of the
budget, come with the flip-flop, block and hardening items, and each of
them measures its own steps on two cores.

Runs ci-2c-5 and ci-2c-6 were made on fresh clones of commit b4ea077, with
the Liberty of zi_dicetspc_1 (setup, hold and pulse-width searches) and its
retention bench. Run ci-2c-5 ran ``.ci/run`` whole on cores 0 and 1 and took
526 s, ending SIGNOFF OPEN with only routed and spec open. Run ci-2c-6 timed
the make targets one after another on cores 2 and 3 at the same time.

.. list-table:: Steps in run ci-2c-6
   :header-rows: 1

   * - Step
     - Target
     - Time (s)
   * - venv with the pinned packages
     - ``make venv``
     - 28.0
   * - layouts
     - ``make gds``
     - 2.0
   * - extraction
     - ``make extract``
     - 1.4
   * - LEF
     - ``make lef``
     - 1.7
   * - characterisation and Liberty, three corners, with the flip-flop
     - ``make lib``
     - 290.2
   * - Verilog
     - ``make verilog``
     - 2.1
   * - pytest, 549 tests
     - ``make pytest``
     - 33.3
   * - ``signoff run signoff/zidra.toml``
     - ``make signoff``
     - 165.6
   * - total
     -
     - 524.3

The flip-flop's constraint searches take most of ``make lib``, and the four
planted faults most of the signoff run.

Run ci-2c-7 ran ``.ci/run`` whole on a fresh clone of commit 3dff962, which
adds the schematic of zi_puf_1 with its static-current bench at nine
corners and its Monte Carlo bench (200 samples at each of two loads, 400
runs read by two rows). It took 913 s and ended SIGNOFF OPEN. The spec
check took 296 s of the signoff run, most of it the 400 Monte Carlo runs on
two cores, and the whole run stays inside the 45-minute goal.


Run ci-2c-8 ran ``.ci/run`` whole on a fresh clone of commit da34522, which
adds the layout of zi_puf_1 with its shield, its Liberty and Verilog model,
``make balance`` before signoff, and the planted fault of the shorted
equaliser. It took 931 s on cores 0 and 1 and ended SIGNOFF OPEN with
routed, logic (the 'tool:' row of zi_puf_1's Verilog model) and spec (the
benches of the hardening study) open. The times that signoff printed for
its checks overlap.

.. list-table:: Signoff checks in run ci-2c-8
   :header-rows: 1

   * - Check
     - Time (s)
   * - spec (the PUF's 400 Monte Carlo runs and its static current at nine
       corners, dice_write, dice_retention, dice_spacing)
     - 338
   * - logic (61 items, nine corners)
     - 134
   * - arcs (119 items)
     - 131
   * - faults (five patched copies)
     - 104
   * - abutment
     - 25
   * - drc
     - 20

Run ci-2c-9 ran ``.ci/run`` whole on a fresh clone of commit 1524167, which
adds the routed block (``make block``: the ORFS flow, fill, density, tap
check, Magic extraction and balance, 65.8 s on two cores in run
block-2c-1) and signoff's routed check on the filled block. It took 1127 s
on cores 0 and 1 and ended SIGNOFF OPEN with logic and arcs (the 'tool:'
rows of zi_puf_1) and spec (the benches of the hardening study) open.

.. list-table:: Signoff checks in run ci-2c-9
   :header-rows: 1

   * - Check
     - Time (s)
   * - spec
     - 356
   * - logic
     - 167
   * - arcs
     - 162
   * - faults (five patched copies)
     - 144
   * - abutment
     - 40
   * - routed (DRC and LVS of the filled block)
     - 38
   * - drc
     - 27

The whole run is 19 minutes of the 45-minute goal.

Run ci-2c-10 ran ``.ci/run`` whole on a fresh clone of commit 3bbd530,
which adds the benches dice_qcrit (critical charge at tt, ss and ff) and
dice_mc (200 Monte Carlo samples of writes and strikes) and the agreement
check after signoff. It took 1684 s on cores 0 and 1 and ended SIGNOFF
OPEN with only the 'tool:' rows of zi_puf_1 open, and the agreement check
passed. The spec check took 870 s of it, most of it the two Monte Carlo
benches (dice_mc alone took 424 s on two cores in run dice-bench-r1, and
puf_mc about 300 s).

.. list-table:: Signoff checks in run ci-2c-10
   :header-rows: 1

   * - Check
     - Time (s)
   * - spec (11 rows, all met)
     - 870
   * - logic
     - 191
   * - arcs
     - 174
   * - faults (five patched copies)
     - 137
   * - abutment
     - 46
   * - routed
     - 30
   * - drc
     - 24

The whole run is 28 minutes of the 45-minute goal.

Run ci-2c-11 ran ``.ci/run`` whole on a fresh clone of commit 3eb5074,
which adds the clock buffer of zi_dicetspc_1 and the bench dice_clk_fall
(ten cases in one transient at each of nine corners). It took 1785 s on
cores 0 and 1 and ended SIGNOFF OPEN with the 'tool:' rows of zi_puf_1 and
the rows dice_clk_high_retention and dice_qcrit_clk_high open, and the
agreement check passed. The make targets were timed one after another on
cores 2 and 3 at the same time, on a second fresh clone.

.. list-table:: Steps in run ci-2c-11 (cores 2 and 3)
   :header-rows: 1

   * - Step
     - Target
     - Time (s)
   * - venv with the pinned packages
     - ``make venv``
     - 42.7
   * - layouts
     - ``make gds``
     - 4.5
   * - extraction
     - ``make extract``
     - 2.3
   * - LEF
     - ``make lef``
     - 2.6
   * - characterisation and Liberty, three corners
     - ``make lib``
     - 584.2
   * - Verilog
     - ``make verilog``
     - 3.7
   * - pytest, 1074 tests
     - ``make pytest``
     - 100.6
   * - routed block
     - ``make block``
     - 55.6
   * - ``signoff run signoff/zidra.toml``
     - ``make signoff``
     - 982.7
   * - agreement check
     - ``make agreement``
     - 0.1

.. list-table:: Signoff checks in run ci-2c-11 (cores 0 and 1)
   :header-rows: 1

   * - Check
     - Time (s)
   * - spec (13 rows)
     - 844
   * - logic
     - 200
   * - arcs
     - 195
   * - faults (five patched copies)
     - 143
   * - routed
     - 49
   * - abutment
     - 42
   * - drc
     - 30

The clock buffer makes the key cell's constraint searches longer, because
their transients scale with the clock-to-Q delay, which grew by about
60 %, and ``make lib`` took 584 s against 290 s in run ci-2c-6. The bench
dice_clk_fall adds 26 s on two cores (43 s of processor time, ``signoff
sim``). Three savings were made with the change, each measured on two
cores with the same figures as before:

.. list-table::
   :header-rows: 1

   * - Saving
     - Before (s)
     - After (s)
   * - dice_retention's coarse run at 1 us steps instead of 0.5 us
       (processor time of both corners; held_us within 0.01 %)
     - 36
     - 25
   * - the setup sweep deck of ``tests/test_char_sequential.py`` narrowed
       to 17 runs around the new setup value
     - 28
     - 15
   * - dice_mc with a 20 ps longest step outside the strike on nb
       (200 samples, ``signoff sim``, run dice-bench-r2; every sample
       written and recovered as before)
     - 460
     - 366

The three savings come to about 120 s on two cores, against about 320 s
added by the bench and the longer constraint searches, so the change does
not pay for the characterisation's growth. The whole run is 30 minutes of
the 45-minute goal, and the constraint searches are the first place to look
for a further saving.

Run ci-2c-14 ran ``.ci/run`` whole on a fresh clone of commit ece4b42,
which adds the bench dice_setuphold (36 transients at each of tt, ss and
ff) and the characteriser's end conditions for a capture. It took 1608 s on
cores 0 and 1 and ended SIGNOFF OPEN with the 'tool:' rows of zi_puf_1 and
the rows dice_clk_high_retention and dice_qcrit_clk_high open, and the
agreement check passed. The make targets were timed one after another on
cores 2 and 3 at the same time, on a second fresh clone.

.. list-table:: Steps in run ci-2c-14 (cores 2 and 3)
   :header-rows: 1

   * - Step
     - Target
     - Time (s)
   * - venv with the pinned packages
     - ``make venv``
     - 43.2
   * - layouts
     - ``make gds``
     - 5.9
   * - extraction
     - ``make extract``
     - 2.8
   * - LEF
     - ``make lef``
     - 2.5
   * - characterisation and Liberty, three corners
     - ``make lib``
     - 533.0
   * - Verilog
     - ``make verilog``
     - 2.6
   * - pytest, 1157 tests
     - ``make pytest``
     - 66.6
   * - routed block
     - ``make block``
     - 37.7
   * - ``signoff run signoff/zidra.toml``
     - ``make signoff``
     - 911.6
   * - agreement check
     - ``make agreement``
     - 0.1

.. list-table:: Signoff checks in run ci-2c-14 (cores 0 and 1)
   :header-rows: 1

   * - Check
     - Time (s)
   * - spec (14 rows)
     - 786
   * - logic
     - 199
   * - arcs
     - 194
   * - faults (five patched copies)
     - 125
   * - abutment
     - 26
   * - drc
     - 21
   * - routed
     - 20

The end conditions add a few measures to each trial and no time. The bench
dice_setuphold runs one small transient per grid point, about 40 s a
corner on two cores (75 s of processor time with signoff's extraction,
``signoff sim``), so about 225 s of processor time in all. dice_mc's
longest step went from 20 ps to 40 ps outside nb's strike with the same
outcomes, which cut its 200 samples from 747 s to 562 s of processor time
(run dice-bench-r3). The spec check took 786 s against 844 s in run
ci-2c-11, and the whole run is 27 minutes of the 45-minute goal.

Runs ci-2c-15 and ci-2c-16 ran ``.ci/run`` whole on fresh clones of
commits 4377051 and 67f66bc, which add no simulation. They took 1600 s and
1603 s on cores 0 and 1, and their steps were not timed.

Run ci-2c-17 ran ``.ci/run`` whole on a fresh clone of commit d53f33d,
which moves zi_puf_1's Metal2 shield 0.015 um further inside the row edges
and adds two layout tests, and no simulation. It took 1477 s on cores 0
and 1 with nothing else running on the machine, and ended SIGNOFF OPEN with
the same open items as run ci-2c-14; the agreement check passed and pytest
ran 1158 tests. Its steps were not timed one by one.

.. list-table:: Signoff checks in run ci-2c-17 (cores 0 and 1)
   :header-rows: 1

   * - Check
     - Time (s)
   * - spec (14 rows)
     - 684
   * - logic
     - 154
   * - faults (five patched copies)
     - 153
   * - arcs
     - 136
   * - routed
     - 32
   * - abutment
     - 29
   * - drc
     - 18

Run ci-2c-18 ran ``.ci/run`` whole on a fresh clone of commit 8565db5
(d53f33d and the paragraphs above) on cores 0 and 1, while the make targets
were timed one after another on cores 2 and 3 on a second fresh clone, as
in run ci-2c-14. It took 1559 s and ended as run ci-2c-17 did. The 82 s
over run ci-2c-17 came with the second clone running beside it.

.. list-table:: Steps in run ci-2c-18 (cores 2 and 3)
   :header-rows: 1

   * - Step
     - Target
     - Time (s)
   * - venv with the pinned packages
     - ``make venv``
     - 38.1
   * - layouts
     - ``make gds``
     - 5.1
   * - extraction
     - ``make extract``
     - 2.3
   * - LEF
     - ``make lef``
     - 2.2
   * - characterisation and Liberty, three corners
     - ``make lib``
     - 468.6
   * - Verilog
     - ``make verilog``
     - 2.9
   * - pytest, 1158 tests
     - ``make pytest``
     - 89.6
   * - routed block
     - ``make block``
     - 56.0
   * - ``signoff run signoff/zidra.toml``
     - ``make signoff``
     - 903.1
   * - agreement check
     - ``make agreement``
     - 0.1

The whole run is 26 minutes of the 45-minute goal.
