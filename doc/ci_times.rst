CI step times
=============

The architecture budgets CI at about 52 minutes on two cores. Each issue measures the
steps that exist and writes them here. The figures below come from one run of
``.ci/run`` on an 8-core machine, in a fresh clone of commit c0497d7 beside the shared
folder, as ``/usr/bin/time -v env -i PATH="$PATH" HOME=<empty folder> CI=true bash
.ci/run``. Build step times are the write times of each step's outputs in that clone,
counted from the moment the clone was made, so they include the installs. Session times
of the characteriser come from its JSON files, because all sessions start when the
extraction ends. The signoff rows give the time that signoff printed for each check in
the same run. Its checks run in parallel, and a separate ``time signoff run
signoff/ovtempo.toml`` in the working tree at commit 60c2ba3 took 36.6 s wall and
2.5 CPU minutes in all.

.. list-table::
   :header-rows: 1

   * - step
     - planned CPU minutes
     - planned on 2 cores
     - measured
   * - layouts, LEF, extraction (18 cells)
     - 4
     - 2 min
     - 4 cells: both Magic runs done 9 s after the clone was made, installs included,
       and the extraction 2 s later
   * - characterisation, tt and ss, at a 20 ps step
     - 22
     - 11 min
     - 4 cells at tt and ss. ovt_celem2 sessions take 1.8 to 2.6 min, ovt_celem2ib_r
       sessions 11.4 to 13.1 min (eight arcs, recovery, removal and pulse width)
   * - macro, OpenROAD, and its flat Magic extraction
     - 8
     - 7 min
     - about 17 s from the LEF to the merged GDS (5.4 s of routing, four pipelines,
       32 cells), run beside the characterisation; no extraction yet
   * - charcheck: four kit cells at tt_025C_1v80, characterised and checked
     - 4
     - 2 min
     - four sessions of 14 to 59 s, then ``signoff run signoff/charcheck.toml``, whose
       longest check (arcs) took 5 s
   * - signoff drawn and routed checks
     - 10
     - 5 min
     - abutment 29 s, DRC 19 s, routed 18 s, the others 6 s or less
   * - signoff logic and arcs, tt and ss
     - 10
     - 5 min
     - logic 18 s, arcs 24 s
   * - benches: hold, rtz, rings (5 min a corner), mismatch (8 samples)
     - 20
     - 10 min
     - hold only: the spec check took 16 s for both corners
   * - faults: four replays, the swapped code rebuilding the macro and replaying rings
     - 18
     - 9 min
     - two replays (open feedback, swapped inputs): 11 s
   * - pytest
     - 1
     - 1 min
     - 167 s, most of it in ngspice runs of the characteriser, hold and reset tests

The whole ``.ci/run`` took 16 min 54 s wall and 66.3 CPU minutes (a run on commit
60c2ba3 took 16 min 49 s and 64.5 CPU minutes). On two cores the characterisation alone
would take about 30 minutes, because the four ovt_celem2ib_r sessions are five to six
times as long as those of ovt_celem2, so the characterisation of the later cells needs a
shorter constraint search or fewer points to stay inside the 60 minutes. Earlier runs
took 252 s (commit 25e8b86, characteriser added) and 32 s (commit 9629756, before it).
