CI step times
=============

The architecture budgets CI at about 52 minutes on two cores. Each issue measures the
steps that exist and writes them here. The figures below were taken on an 8-core machine,
one command at a time (``make views``, ``make block``, ``make -j8 lib charcheck``,
``python3 -m pytest -q tests``, ``signoff run signoff/ovtempo.toml`` and ``signoff run
signoff/charcheck.toml``, each under ``time``). The layout and macro rows are from the
issue that added ovt_celem2 and the first macro, the others from the characteriser issue.
Wall time is given, with CPU time where a step runs in parallel. Session times of the
characteriser are from the JSON files' write times in the same run.

.. list-table::
   :header-rows: 1

   * - step
     - planned CPU minutes
     - planned on 2 cores
     - measured
   * - layouts, LEF, extraction (18 cells)
     - 4
     - 2 min
     - 2 cells: 0.8 s for layouts, GDS and LEF (one Magic run)
   * - characterisation, tt and ss, at a 20 ps step
     - 22
     - 11 min
     - 2 cells at tt and ss, four sessions of 145 to 184 s each (11 CPU min); the
       step is a twentieth of the output transition, up to 20 ps
   * - charcheck: four kit cells at tt_025C_1v80, characterised and checked
     - 4
     - 2 min
     - four sessions of 25 to 88 s (4.2 CPU min), then 6 s for
       ``signoff run signoff/charcheck.toml``
   * - macro, OpenROAD
     - 6
     - 6 min
     - 3.5 s (two four-stage pipelines, 20 cells, routing and GDS merge)
   * - signoff drawn and routed checks
     - 10
     - 5 min
     - 16 s wall, 39 s CPU for the whole ``signoff run`` (drawn, routed and
       the model and spec checks that stop at missing files)
   * - signoff logic and arcs, tt and ss
     - 10
     - 5 min
     - within the 18 s of the whole ``signoff run signoff/ovtempo.toml`` (logic 6 s, arcs
       8 s, run in parallel with the drawn checks)
   * - benches: hold, rtz, rings, mismatch
     - 20
     - 10 min
     - not built yet
   * - faults: four replays
     - 14
     - 7 min
     - not built yet
   * - pytest
     - 1
     - 1 min
     - 93 s, most of it in the characteriser tests that run ngspice with the models

The whole ``.ci/run`` took 252 s wall on 8 cores, installs included, measured with
``/usr/bin/time env -i PATH="$PATH" HOME=<empty folder> CI=true bash .ci/run`` in a fresh
clone of commit 25e8b86 (pytest 79 s of it). Before the characteriser it took 32 s, on
commit 9629756.
