CI step times
=============

The architecture budgets CI at about 52 minutes on two cores. Each issue measures the
steps that exist and writes them here. The figures below come from one run of
``.ci/run`` on an 8-core machine, in a fresh clone of commit a60de73 beside the shared
folder, as ``/usr/bin/time -v env -i PATH="$PATH" HOME=<empty folder> CI=true bash
.ci/run``. Build step times are the write times of each step's outputs in that clone,
counted from the moment the clone was made, so they include the installs. The
characterisation sessions all start when the cell extraction ends, so their times are the
write times of their JSON files less that moment. The signoff rows give the time that
signoff printed for each check in the same run, and the rings row the time that the bench
printed for each corner. Signoff's checks run in parallel.

.. list-table::
   :header-rows: 1

   * - step
     - planned CPU minutes
     - planned on 2 cores
     - measured
   * - layouts, LEF, extraction (18 cells)
     - 4
     - 2 min
     - 4 cells: both Magic runs done 11 s after the clone was made, installs included,
       and the extraction 3 s later
   * - characterisation, tt and ss, at a 20 ps step
     - 22
     - 11 min
     - 4 cells at tt and ss. ovt_celem2 sessions take 1.7 to 2.3 min, ovt_celem2ib_r
       sessions 11.2 to 13.0 min (eight arcs, recovery, removal and pulse width)
   * - macro, OpenROAD, and its flat Magic extraction
     - 8
     - 7 min
     - 76 cells and 54 taps: OpenROAD done 19 s after the clone was made (7.8 s of
       routing), merged GDS at 28 s, Magic's flat extraction at 140 s. The extraction ran
       beside the eight characterisation sessions; alone in the working tree ``make block``
       took 41 s in all
   * - charcheck: four kit cells at tt_025C_1v80, characterised and checked
     - 4
     - 2 min
     - four sessions of 13 to 62 s, then ``signoff run signoff/charcheck.toml``, whose
       longest check (arcs) took 3 s
   * - signoff drawn and routed checks
     - 10
     - 5 min
     - abutment 25 s, routed 20 s, DRC 11 s, the others 4 s or less
   * - signoff logic and arcs, tt and ss
     - 10
     - 5 min
     - logic 17 s, arcs 23 s
   * - benches: hold, rtz, rings (5 min a corner), mismatch (8 samples)
     - 20
     - 10 min
     - hold and rings: the spec check took 76 s for both corners, in which the rings bench
       took 1.20 min at tt and 1.12 min at ss (five rings and chains each)
   * - faults: four replays, the swapped code rebuilding the macro and replaying rings
     - 18
     - 9 min
     - two replays (open feedback, swapped inputs): 7 s
   * - pytest
     - 1
     - 1 min
     - 225 s, most of it in ngspice runs of the characteriser, hold, reset and rings tests

The whole ``.ci/run`` took 18 min 29 s wall and 68.7 CPU minutes (the run on commit
c0497d7, before the rings, took 16 min 54 s and 66.3 CPU minutes). The rings bench's
``minutes`` is 5, about three times its time at ss. On two cores the characterisation
alone would take about 28 minutes, because the four ovt_celem2ib_r sessions are five to
six times as long as those of ovt_celem2, so the characterisation of the later cells needs
a shorter constraint search or fewer points to stay inside the 60 minutes.
