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
