Characterisation
================

The Liberty and Verilog views of our cells come from ``char/``, which runs ngspice on the
netlist that ``signoff extract`` writes for each cell, with the kit's combined models. It
runs one ngspice session for each cell and corner, in pipe mode (``ngspice -p``) and on
one thread, so the models are loaded once (about 7 s) and the Python driver decides each
run from the one before. ``make lib`` runs the sessions in parallel, one make job each,
and then writes the Liberty of each corner and the Verilog.

.. list-table::
   :header-rows: 1

   * - file
     - role
   * - ``char/cells.toml``
     - what each cell is: netlist, LEF, index grid, pins, function or statetable, arcs
   * - ``char/corners.toml``
     - process, temperature and supply of each corner
   * - ``char/char.py``
     - one session: leakage states, then every arc over the grid, written as JSON
   * - ``char/liberty.py``
     - one corner's Liberty from the JSON of its cells, area from the LEF
   * - ``char/verilog.py``
     - a Verilog model of each cell from the tt Liberty
   * - ``char/logic.py``, ``char/libertyread.py``
     - Liberty expressions and statetables, and a small Liberty reader

Our cells and the kit cells that check the characteriser are described in the same table
form, and ``char.py`` has no case for either.

Arcs and stimulus
-----------------

For each arc in the cell table the driver works out, from the function or the statetable,
every side state that lets the pin switch the output, and the output edge it gives. Where
an arc has a ``when``, only side states that meet it count. When several side states
switch the output, each is simulated and every table takes, point by point, the values of
the one with the greatest delay. An arc whose pin moves the output both ways under one
side state is refused.

A stored state is reached by a path of input vectors. The first sets the state whatever it
held (for the C-element, both inputs equal), and the others change one input at a time
without disturbing it. The path starts as ngspice's operating point, each later vector is
held 5 ns, and the last edge is a straight ramp whose 20 to 80 % time is the index slew.
Before the edge the output must sit within 1 % of its rail over the second half of the
last vector, or the vectors are held twice as long. After the edge the run continues
until the output is within 1 % of the other rail, doubling the settling time as needed. An
output that comes back through 50 % stops the characteriser with an error, because it has
no single delay. A smaller glitch is allowed, and the transition is timed from the last
crossing of the first slew threshold.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - delay
     - input at 50 % to output at 50 %
   * - transition
     - output 20 % to 80 % (derate 1.0)
   * - internal energy
     - charge from the VPWR source times the supply, from the edge to the end of the run,
       less leakage over that window, and less C_load × VDD² when the output rises
   * - pin capacitance
     - charge from the input source over the swing, at input slew 0.053 ns and the smallest
       load, by the pin's own edge (rise and fall), and their mean
   * - leakage
     - supply current times the supply after the state has been held 10 ms, averaged over
       the last millisecond, in each input vector and stable state

Leakage needs the long hold: inner nodes of a stack that is off on both sides settle
through leakage alone, over tens of microseconds. With a 20 ns hold the held states of
ovt_celem2_lowvar read up to 170 times too high. Note that ngspice's default gmin is part
of every figure, ours and signoff's alike. For the hvt devices of ovt_celem2_lowvar at
1e-15 signoff reads about a third of the leakage that it reads at the default.

Time step
---------

The maximum time step of a point is a twentieth of its output transition, kept between
1 ps and 20 ps. A point is run again at the finer step when its own transition asks for
it. ``tests/test_char.py`` holds the fastest ovt_celem2_ref point (slew 0.01 ns, load
0.5 fF, at tt) within 0.5 ps of a run at a fixed 2 ps, in delay and transition. At a
tenth of the transition the A to Y fall transition was 0.61 ps off, so the step was
halved. The kit's inv_1 needs about 1 ps at its fastest points, and ovt_celem2_lowvar
runs at 20 ps or close to it everywhere.

ngspice 45 can abort with "timestep too small" on the very last step when the stop time
is a whole number of maximum steps. Stop times are therefore put half a step off that
grid, and a run that still aborts at its stop time is repeated a third of a step longer.

Views
-----

The Liberty follows the kit's conventions: ``1ns``, ``1pf``, ``1nW``, 50 % delay
thresholds, 20 to 80 % slews, ``slew_derate_from_library`` 1.0, and the kit's pg_pin
names. Our cells use the kit's inv_1 index grid, 7 slews from 0.01 to 1.5 ns by 7 loads
from 0.0005 to 0.1813 pF. Every number is written with 7 decimals, so that a rebuild on
the same netlist gives the same file.

The C-element is a ``statetable ("A B", "IQ")`` whose current-state column is "-", and
Y carries ``internal_node`` and ``state_function``. Its arcs are split by ``when`` on the
other input. Under ``B`` the pin A can only raise Y, so that timing group has only
``cell_rise`` and ``rise_transition``, and under ``!B`` only the fall tables. Each
``when`` has its ``sdf_cond``, its leakage and its internal power.

The Verilog model holds state in a UDP (``0 1 : ? : -``). Its ``specify`` block gives one
conditional path for each timing group, ``if (B) (A => Y) = (rise, fall)``, with the tt
table value at slew index 2 and load index 2 (0.0531 ns, 3.57 fF). A group that only
rises repeats its rise delay in the fall slot.

Results
-------

The table gives the tt and ss figures at that Verilog point, from ``make lib`` on commit
25e8b86 (the committed Liberty).

.. list-table::
   :header-rows: 1

   * - cell, corner
     - A to Y rise, ns
     - A to Y fall, ns
     - transition rise / fall, ns
     - capacitance A / B, fF
     - leakage, pW
   * - ovt_celem2_ref, tt
     - 0.404
     - 0.590
     - 0.163 / 0.135
     - 15.6 / 16.1
     - 4750 to 20960
   * - ovt_celem2_ref, ss
     - 0.480
     - 0.732
     - 0.197 / 0.156
     - 15.1 / 15.5
     - 330 to 1260
   * - ovt_celem2_lowvar, tt
     - 1.586
     - 3.632
     - 0.656 / 0.451
     - 21.2 / 21.5
     - 32 to 48
   * - ovt_celem2_lowvar, ss
     - 1.830
     - 4.235
     - 0.758 / 0.506
     - 20.9 / 21.3
     - 29 to 43

ovt_celem2_lowvar falls about 2.3 times slower than it rises. The fall waits for the inner
node to rise through two L = 1.0 um hvt pfets in series. The B to Y fall is 0.4 to 0.6 ns
faster than A to Y.

A fast falling A couples into the held output of ovt_celem2_lowvar. At slew 0.01 ns and
0.5 fF, ss, Y dips from 1.80 V to 1.44 V within 20 ps of the edge and recovers before the
real fall about 4 ns later (seen in an ngspice run of that point at a 2 ps step). The
dip crosses the 80 % slew threshold, so the first characterisation timed the transition
from it and wrote 3.7 ns at tt where the real edge takes 0.4 ns. Signoff's arcs check did
not try that point. The transition is now timed from the last crossing.

Check on kit cells
------------------

The same characteriser runs on sky130_fd_sc_hd__inv_1, __nand2_1, __nor3_1 and
__dlygate4sd3_1 on the kit's own SPICE at tt_025C_1v80 (``make charcheck``), and
``signoff run signoff/charcheck.toml`` holds the result to fresh ngspice runs and to the
kit's own tables. On each kit cell's own 7 by 7 grid the arcs check failed at one point
between grid points: nor3_1 C to Y fall at slew 0.4665 ns and load 3.73 fF, where the
table interpolates to 77.1 ps and ngspice gives 81.4 ps (5.3 %, with 5 % allowed). The
four corners around it matched ngspice within 0.03 ps, so the kit's grid is too coarse
there. The kit cells therefore keep their own index values and add the middle of each
slew interval (``split_slews`` in the cell table), 13 slews by 7 loads. Our own cells keep
the plain 7 by 7 grid, and signoff's arcs check passes them at every point it tries.

With that grid, ``signoff run signoff/charcheck.toml`` passes every check. In its run on
commit 25e8b86 (2026-12-20) the reference check gave a median error of 11.45 % over 2548
entries (at most 25 %). The table below splits the same entries by cell and edge, from
that run's ``build/signoff/charcheck/models/reference.tt_025C_1v80.csv`` through
``char/reference_errors.py``. A positive error means our table is slower than the kit's.

.. list-table::
   :header-rows: 1

   * - cell
     - edge
     - delay, median abs. error %
     - delay, median error %
     - slew, median abs. error %
     - slew, median error %
   * - inv_1
     - rise
     - 19.0
     - +19.0
     - 15.7
     - +9.9
   * - inv_1
     - fall
     - 10.2
     - -10.2
     - 7.1
     - -7.1
   * - nand2_1
     - rise
     - 10.1
     - +9.4
     - 11.7
     - +3.7
   * - nand2_1
     - fall
     - 5.0
     - -3.6
     - 5.2
     - -0.4
   * - nor3_1
     - rise
     - 9.4
     - -0.9
     - 11.8
     - -1.5
   * - nor3_1
     - fall
     - 12.9
     - -12.9
     - 11.8
     - -11.8
   * - dlygate4sd3_1
     - rise
     - 23.7
     - -23.7
     - 9.1
     - -3.9
   * - dlygate4sd3_1
     - fall
     - 21.4
     - -21.4
     - 21.2
     - -21.2

The kit's tables were not made with today's models, so these errors are an offset of the
kit and not of the characteriser. The arcs check, which compares our tables with ngspice
at the same thresholds, passes every point it tries. The delay cell is furthest: our
dlygate4sd3_1 is about a fifth faster than the kit's tables in both edges.

Signoff compares energy, capacitance and leakage only within a factor of 1.35, and sums
rise and fall energy. ``tests/test_char_figures.py`` therefore compares each with a plain
ngspice deck of its own on inv_1. Run on the tables that ``make charcheck`` builds from
commit 25e8b86 on, it gave a rise energy at slew 0.038 ns and 67.9 fF of 5.28 fJ against
5.45 fJ, a fall energy of -1.33 fJ both ways, a capacitance of 2.056 fF both ways, and
leakage of 3.46 and 5.96 pW both ways. The 3 % in
rise energy is the step: it is a small difference of the supply energy (225 fJ) and
C_load × VDD² (220 fJ). The fall energy is negative because the rising input couples
charge back into VPWR through the pfet gate.
