CI step times
=============

The architecture budgets CI at about 52 minutes on two cores. Each issue measures the
steps that exist and writes them here. The table below comes from one run of ``.ci/run``
on two cores of an 8-core machine, in a fresh clone of commit 91b4a1f beside the shared
folder, as ``taskset -c 0,1 /usr/bin/time -v env -i PATH="$PATH" HOME=<empty folder>
CI=true bash .ci/run``. Build step times are the write times of each step's outputs in
that clone, counted from the moment the clone was made, so they include the installs. The
signoff rows give the time that signoff printed for each check in the same run, and the
rings row the time that the bench printed for each corner. Signoff's checks run in
parallel.

.. list-table::
   :header-rows: 1

   * - step
     - planned CPU minutes
     - planned on 2 cores
     - measured on 2 cores
   * - layouts, LEF, extraction (18 cells)
     - 4
     - 2 min
     - 4 cells: both Magic runs done 11 s after the clone was made, installs included, and
       the extraction at 81 s, after the first kit session and OpenROAD had taken both
       slots
   * - characterisation, tt and ss
     - 22
     - 11 min
     - 4 cells at tt and ss, longest first: the ovt_celem2ib_r_lowvar sessions done at 363
       and 476 s, ovt_celem2ib_r_ref at 580 and 670 s, the last ovt_celem2 session at
       762 s. Both Liberty files written by 763 s
   * - macro, OpenROAD, and its flat Magic extraction
     - 8
     - 7 min
     - OpenROAD done at 75 s, merged GDS at 76 s, Magic's flat extraction at 107 s
   * - charcheck: four kit cells at tt_025C_1v80, characterised and checked
     - 4
     - 2 min
     - four sessions done from 27 to 75 s, then ``signoff run signoff/charcheck.toml``, whose
       longest check (arcs) took 8 s
   * - signoff drawn and routed checks
     - 10
     - 5 min
     - DRC 13 s, routed 40 s, abutment 51 s, the others 5 s or less
   * - signoff logic and arcs, tt and ss
     - 10
     - 5 min
     - logic 170 s, arcs 185 s
   * - benches: hold, rtz, rings (5 min a corner), mismatch (8 samples)
     - 20
     - 10 min
     - hold and rings: the spec check took 168 s for both corners, in which the rings bench
       took 1.96 min at tt and 1.93 min at ss (five rings and chains each)
   * - faults: four replays, the swapped code rebuilding the macro and replaying rings
     - 18
     - 9 min
     - two replays (open feedback, swapped inputs): 22 s
   * - pytest
     - 1
     - 1 min
     - 418 s, most of it in ngspice runs of the characteriser, hold, reset and rings tests.
       The Icarus and Yosys tests of the Verilog models took 12.6 s when run alone on one
       core

On two cores the whole ``.ci/run`` took 23 min 22 s wall and 39.9 CPU minutes. The same
measurement on commit a0311a4, which had no Verilog model tests, took 20 min 1 s and 34.5
CPU minutes. The model tests account for about 12 s of the difference, and the rest is the
spread of CPU time on this machine (section Characterisation sessions). The architecture
records 41.6 minutes, 34 of them characterising, for the first 2-core run with these four
cells. ``make test`` builds everything, then runs pytest, then the two
signoff runs, so pytest (7.0 minutes on one core) and signoff follow the characterisation.
Commit a0311a4 on six cores of the machine (``taskset -c 2-7``) took 12 min 57 s wall and
37.0 CPU minutes. The rings bench's ``minutes`` is 5, 2.6 times its time at ss on two
cores.

Characterisation sessions
-------------------------

The characteriser was rebuilt to cost less (Characterisation, sections Arcs and stimulus
and Reset pin). The old and the new one were run side by side on one 8-core machine,
through ``char/bench.py`` on the same extracted netlists, one bench of two sessions at a
time for each corner and each version, so that eight sessions ran at once. The old one is
commit cea84e9, run from a copy outside the project in which only a count of its
transients and time points was added. The new set ran three times in a row while the old
one ran once. The table gives the third run, which is the committed code. The first two
differ from it only in the measure of the output's swing and took 1292 and 1180 CPU
seconds.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - CPU s, old / new
     - transients
     - time points
     - peak MB
   * - ovt_celem2ib_r_lowvar, tt
     - 824 / 266
     - 1247 / 872
     - 1.57 M / 0.67 M
     - 1576 / 79
   * - ovt_celem2ib_r_ref, tt
     - 757 / 224
     - 1204 / 864
     - 1.49 M / 0.52 M
     - 1492 / 79
   * - ovt_celem2_lowvar, tt
     - 136 / 62
     - 220 / 230
     - 0.51 M / 0.21 M
     - 402 / 79
   * - ovt_celem2_ref, tt
     - 107 / 42
     - 217 / 220
     - 0.45 M / 0.11 M
     - 352 / 79
   * - ovt_celem2ib_r_lowvar, ss
     - 856 / 311
     - 1259 / 901
     - 1.71 M / 0.80 M
     - 1698 / 79
   * - ovt_celem2ib_r_ref, ss
     - 756 / 222
     - 1241 / 878
     - 1.43 M / 0.52 M
     - 1436 / 79
   * - ovt_celem2_lowvar, ss
     - 146 / 70
     - 214 / 224
     - 0.56 M / 0.23 M
     - 434 / 79
   * - ovt_celem2_ref, ss
     - 102 / 44
     - 216 / 219
     - 0.42 M / 0.11 M
     - 336 / 79

The eight sessions took 3683 CPU seconds before and 1238 after, 33.6 %, and each new
session stayed under 80 MB. Earlier the same day the old set, run alone as eight sessions
at once, took 4476 CPU seconds, so CPU time on this machine moves by 20 % or so with what
else runs, and the figures are taken side by side. A time point costs about 250 to 400 us
of CPU in the new sessions, while the old ones spent about a third of their time on
piled-up results. The tt rows are what ``make bench-char`` prints.

ovt_wchb
--------

ovt_wchb was measured on its schematics before it was drawn (its issue's first step), with
``make bench-char BENCH_CELLS="ovt_wchb_ref ovt_wchb_lowvar" BENCH_NETLISTS='cells/{cell}.cdl'
BENCH_CORNERS="tt_085C_1v80 ss_085C_1v80"``, four sessions at once on the 8-core machine.
The first row of each pair is the characteriser of commit a4adee5, which measures every
output that an edge switches in one run, with a 20 ps step ceiling. The second adds a
100 ps ceiling and starts a screened point after a gap at the coarsest step and a
settling time grown to its load (Characterisation, sections Arcs and stimulus and Time
step).

.. list-table::
   :header-rows: 1

   * - cell, corner, characteriser
     - CPU s
     - transients
     - time points
   * - ovt_wchb_ref, tt, a4adee5
     - 511.4
     - 1520
     - 1.33 M
   * - ovt_wchb_ref, tt, 100 ps ceiling
     - 518.0
     - 1674
     - 1.02 M
   * - ovt_wchb_ref, ss, a4adee5
     - 555.1
     - 1626
     - 1.44 M
   * - ovt_wchb_ref, ss, 100 ps ceiling
     - 521.6
     - 1707
     - 1.03 M
   * - ovt_wchb_lowvar, tt, a4adee5
     - 847.5
     - 1792
     - 2.55 M
   * - ovt_wchb_lowvar, tt, 100 ps ceiling
     - 590.0
     - 1815
     - 1.29 M
   * - ovt_wchb_lowvar, ss, a4adee5
     - 874.4
     - 1752
     - 2.69 M
   * - ovt_wchb_lowvar, ss, 100 ps ceiling
     - 576.8
     - 1729
     - 1.25 M

The four sessions took 2788 CPU seconds before and 2206 after. The schematic has one
device where the extraction has two fingers, and a time point of the extracted ovt_wchb
costs about twice as much. In one ngspice session that ran twenty transients of the
extracted ovt_wchb_ref, a time point took 0.86 ms, 12.4 of its 17.6 s in device
evaluation, while starting a run (its operating point) took about 25 ms. Time points are
therefore the cost, and the extracted sessions would have taken about 118 CPU minutes at
a4adee5 (its time points at the extracted cost per point), which is why the cost came down
further before signoff saw the cell.

Two more changes followed once the layout existed. A side state within 1 % of the swept one
at all four screened points is no longer swept (16 swept side states for the 16 arcs of
each sizing, against 23 and 24 without the margin), and the screen runs at a tenth of the
transition instead of a twentieth. The extracted sessions below ran with
``make bench-char BENCH_CORNERS="tt_085C_1v80 ss_085C_1v80"`` (all six cells, twelve
sessions at once on 8 cores), and the last pair with ``char/bench.py`` on ovt_wchb alone at
tt beside six other sessions, so their CPU seconds carry some contention.

.. list-table::
   :header-rows: 1

   * - cell, corner, characteriser
     - CPU s
     - transients
     - time points
   * - ovt_wchb_ref, tt, 1 % margin
     - 718.6
     - 1345
     - 0.72 M
   * - ovt_wchb_ref, ss, 1 % margin
     - 737.8
     - 1360
     - 0.74 M
   * - ovt_wchb_lowvar, tt, 1 % margin
     - 920.5
     - 1414
     - 1.05 M
   * - ovt_wchb_lowvar, ss, 1 % margin
     - 966.1
     - 1409
     - 1.10 M
   * - ovt_wchb_ref, tt, screen at a tenth
     - 665.2
     - 1304
     - 0.63 M
   * - ovt_wchb_lowvar, tt, screen at a tenth
     - 929.9
     - 1386
     - 1.00 M

The other four cells in the same twelve-session run took 580.8 CPU seconds at tt and 607.4
at ss. With the coarser screen two arcs of ovt_wchb_ref (RESET_B to L_E) kept another side
state than before, and no delay of that session moved by more than 0.03 %.

ovt_wchb_lowvar at 58 sites
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The redrawn ovt_wchb_lowvar (signal path at L = 0.93 um, holding devices at 0.15 um) has
27 gate columns and 54 extracted fingers, against 32 and 64 for the 76-site sizing. We ran
``make bench-char BENCH_CELLS="ovt_wchb_ref ovt_wchb_lowvar" BENCH_CORNERS="tt_085C_1v80
ss_085C_1v80"`` on this change's extraction, four sessions at once on the 8-core machine
beside pytest and three ngspice runs of the sizing probe, so every core was busy and the
CPU seconds carry that contention. The characteriser is the one of the last table above.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - CPU s
     - transients
     - time points
     - peak MB
   * - ovt_wchb_ref, tt
     - 753.1
     - 1304
     - 0.63 M
     - 97
   * - ovt_wchb_ref, ss
     - 825.8
     - 1380
     - 0.69 M
     - 100
   * - ovt_wchb_lowvar, tt
     - 929.9
     - 1445
     - 1.01 M
     - 115
   * - ovt_wchb_lowvar, ss
     - 890.4
     - 1393
     - 0.98 M
     - 114

The new sizing has about as many time points as the old one (1.00 M and 1.10 M at tt and
ss), because its slowest edge, L_E rising through three long hvt pfets in series, is still
what sets the length of many runs. Its four sessions with ovt_wchb_ref took 3399 CPU
seconds, 57 CPU minutes. ovt_wchb_ref's tables did not move, and its sessions took 13 %
(tt, against the screen at a tenth) and 12 % (ss, against the 1 % margin) more CPU than in
the runs above, which is about what the contention costs.

Projection for all 18 cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The projection adds CPU minutes and halves them for two cores, as the measured runs above
have come out close to that. The rows for cells not built yet are estimates: the kit's
inv_1, nand2_1, nor3_1 sessions at tt_085C_1v80 (16.4, 30.7 and 39.1 CPU s on the kit's
SPICE with the kit cells' 13-slew grid, ``char/bench.py`` on 2026-12-20) scaled to our
7-slew grid and doubled for extracted fingers, ovt_dly_cs as four codes and ovt_dly_sc as
eight codes of such an inverter with half again as many devices.

.. list-table::
   :header-rows: 1

   * - part
     - CPU minutes
     - source
   * - ovt_celem2, ovt_celem2ib_r, tt and ss
     - 20
     - measured above (1188 s)
   * - ovt_wchb, tt and ss
     - 57
     - measured above on the 58-site ovt_wchb_lowvar, with every core busy
   * - kit cells of the characteriser check
     - 2
     - measured in CI
   * - builds, pytest, signoff, benches and faults
     - 19
     - the 2-core run with the 58-site ovt_wchb_lowvar took 95.6 CPU minutes in all, which
       less the rows above for the six built cells leaves about 19 (24 in the run with the
       76-site sizing, 17 on commit 91b4a1f, before ovt_wchb)
   * - ovt_inv_x1, ovt_inv_x2, ovt_nor3, ovt_ring_en (8 cells)
     - 8
     - estimate
   * - ovt_dly_cs, ovt_dly_sc (4 cells)
     - 28
     - estimate
   * - all
     - 134
     - about 67 minutes on two cores

The projection passes 60 minutes by about 7, most of it the code-swept delay cells, and
``signoff/pending`` holds it. The measured 2-core times with the six cells built so far
are in the next two sections.

Two cores with ovt_wchb
~~~~~~~~~~~~~~~~~~~~~~~

``taskset -c 0,1 /usr/bin/time -v env -i PATH="$PATH" HOME=<empty folder> CI=true bash
.ci/run`` in a fresh clone of commit 187d55b beside the shared folder took 50 min 20 s wall
and 99.5 CPU minutes (5778.9 s user, 193.6 s system), and passed. The clone's write times,
counted from the clone:

.. list-table::
   :header-rows: 1

   * - step
     - done at
   * - both Magic runs
     - 9 s
   * - extraction, the kit cells' four sessions and their Liberty
     - 87 s
   * - OpenROAD
     - 94 s
   * - ovt_wchb_lowvar at tt and ss, started first
     - 900 and 1011 s
   * - ovt_wchb_ref at tt and ss
     - 1505 and 1712 s
   * - ovt_celem2ib_r_lowvar, ovt_celem2ib_r_ref, ovt_celem2 (tt and ss each)
     - 1732 to 2200 s
   * - merged macro GDS and its flat extraction, which make ran last
     - 2161 and 2197 s
   * - both Liberty files
     - 2200 s

From there pytest and the two signoff runs ran side by side for 13.6 minutes. Pytest took
13 min 25 s (673 passed, 3 expected failures), against about 7 minutes alone on one core
in the earlier run. Signoff printed arcs 629 s, logic 436 s, spec 334 s (in which the rings
bench took 3.56 minutes at tt and 2.52 at ss, against its ``minutes`` of 5) and faults
179 s. ovtempo ended SIGNOFF OPEN with every failure on the pending list, and charcheck
SIGNOFF PASS. The same commit's parent, f38df11, took 23 min 11 s wall and 91.6 CPU minutes
on six cores (``taskset -c 2-7``), run at the same time on the other cores.

The rings bench's 3.56 minutes at tt is its slowest time yet, with pytest and four signoff
checks on the same two cores, so its ``minutes`` of 5 now leaves a margin of 1.4.

Two cores with the 58-site ovt_wchb_lowvar
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same command in a fresh clone of commit d0982ba, which redrew ovt_wchb_lowvar at 58
sites and put its pipeline back in the macro, took 48 min 44 s wall and 95.6 CPU minutes
(5536.3 s user, 198.0 s system), and passed. The sizing probe ran three ngspice processes
at a time on the other six cores throughout, and from the 11th minute its extracted run
three more. The clone's write times, counted from the clone:

.. list-table::
   :header-rows: 1

   * - step
     - done at
   * - the three Magic runs
     - 12 s
   * - the kit cells' four sessions, the extraction and the characteriser check's Liberty
     - 91 s
   * - OpenROAD
     - 97 s
   * - ovt_wchb_lowvar at tt and ss, started first
     - 946 and 951 s
   * - ovt_wchb_ref at tt and ss
     - 1662 and 1697 s
   * - ovt_celem2ib_r_lowvar, ovt_celem2ib_r_ref, ovt_celem2 (tt and ss each)
     - 1833 to 2149 s
   * - merged macro GDS and both Liberty files
     - 2118 and 2149 s
   * - the macro's flat extraction
     - 2159 s

From there pytest and the two signoff runs ran side by side. Pytest took 12 min 45 s
(694 passed, 3 expected failures). Signoff printed arcs 563 s, logic 382 s, spec 381 s (in
which the rings bench took 2.97 minutes at tt and 2.96 at ss, against its ``minutes`` of 5)
and faults 154 s. ovtempo ended SIGNOFF OPEN with every failure on the pending list, and
charcheck SIGNOFF PASS. The lowvar sessions now end about as soon as each other (946 and
951 s, against 900 and 1011 s with the 76-site sizing), and the run as a whole was 1 min
36 s shorter than the one before.
