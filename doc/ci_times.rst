CI step times
=============

The architecture budgets CI at about 52 minutes on two cores. Each issue measures the
steps that exist and writes them here. The figures below come from one run of
``.ci/run`` on an 8-core machine, in a fresh clone of commit 60c2ba3 beside the shared
folder, as ``/usr/bin/time -v env -i PATH="$PATH" HOME=<empty folder> CI=true bash
.ci/run``. Step times are read from the write times of each step's outputs in that
clone and from signoff's own step times, and session times of the characteriser from
its JSON files, whose sessions all start when the extraction ends.

.. list-table::
   :header-rows: 1

   * - step
     - planned CPU minutes
     - planned on 2 cores
     - measured
   * - layouts, LEF, extraction (18 cells)
     - 4
     - 2 min
     - 4 cells: about 5 s for both Magic runs and the extraction
   * - characterisation, tt and ss, at a 20 ps step
     - 22
     - 11 min
     - 4 cells at tt and ss, 58 CPU min. ovt_celem2 sessions take 1.6 to 2.3 min,
       ovt_celem2ib_r sessions 11.4 to 13.6 min (eight arcs, recovery, removal and
       pulse width)
   * - macro, OpenROAD, and its flat Magic extraction
     - 8
     - 7 min
     - 6 s for place, route and GDS merge (four pipelines, 32 cells); no extraction yet
   * - charcheck: four kit cells at tt_025C_1v80, characterised and checked
     - 4
     - 2 min
     - four sessions of 15 to 55 s, then 8 s for ``signoff run signoff/charcheck.toml``
   * - signoff drawn and routed checks
     - 10
     - 5 min
     - 37 s wall, 2.5 CPU min for the whole ``signoff run signoff/ovtempo.toml``, all
       checks in parallel (abutment 22 s, DRC 11 s, routed 11 s)
   * - signoff logic and arcs, tt and ss
     - 10
     - 5 min
     - logic 13 s and arcs 17 s, within the 37 s above
   * - benches: hold, rtz, rings (5 min a corner), mismatch (8 samples)
     - 20
     - 10 min
     - hold only: 12 s for both corners, within the 37 s above
   * - faults: four replays, the swapped code rebuilding the macro and replaying rings
     - 18
     - 9 min
     - two replays (open feedback, swapped inputs): 9 s, within the 37 s above
   * - pytest
     - 1
     - 1 min
     - 143 s, most of it in ngspice runs of the characteriser, hold and reset tests

The whole ``.ci/run`` took 16 min 49 s wall and 64.5 CPU minutes. On two cores the
characterisation alone would take about 30 minutes, because the four ovt_celem2ib_r
sessions are four times as long as those of ovt_celem2, so the characterisation of the
later cells needs a shorter constraint search or fewer points to stay inside the 60
minutes. Earlier runs took 252 s (commit 25e8b86, characteriser added) and 32 s (commit
9629756, before it).
