CI step times
=============

The architecture budgets CI at about 47 minutes on two cores. Each issue measures the
steps that exist and writes them here. The figures below were taken on an 8-core machine
in a fresh clone, one command at a time (``/usr/bin/time make views``, ``make block``,
``python3 -m pytest -q tests`` and ``signoff run signoff/ovtempo.toml``), after the issue
that added ovt_celem2 and the first macro. Wall time is given, with CPU time where a step
runs in parallel.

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
     - not built yet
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
     - not run yet (no Liberty)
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
     - 2 s

The whole ``.ci/run`` took 32 s wall, installs included, measured with
``/usr/bin/time env -i PATH="$PATH" HOME=<empty folder> CI=true bash .ci/run`` in a fresh
clone of commit 9629756.
