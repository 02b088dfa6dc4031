Characterisation
================

The Liberty and Verilog views of our cells come from ``char/``, which runs ngspice on the
netlist that ``signoff extract`` writes for each cell, with the kit's combined models. It
runs one ngspice session for each cell and corner, in pipe mode (``ngspice -p``) and on
one thread, so the models are loaded once (about 7 s) and the Python driver decides each
run from the one before. ``make lib`` runs the sessions in parallel, one make job each,
the longest first, and then writes the Liberty of each corner and the Verilog.

A session saves only the vectors it measures and destroys each run's results before the
next, because ngspice slows every command as old results pile up (a session of
ovt_celem2ib_r_ref used to grow to 1.5 GB and spent about a third of its time on them). It
now stays near 80 MB. At its end it asks ngspice for the time points of all its runs
(``rusage tranpoints``) and writes them into its JSON with its count of transients.
``make bench-char`` runs one session for each of our cells at tt and prints these with
the CPU time and peak memory of each, and ``doc/ci_times.rst`` keeps the figures. Its
``BENCH_CELLS``, ``BENCH_CORNERS`` and ``BENCH_NETLISTS`` choose other cells, corners and
netlists, so a cell can be measured on its schematic before it is drawn.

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
   * - ``char/session.py``, ``char/arcs.py``, ``char/search.py``
     - the ngspice process, the choice of runs for each arc, and the constraint searches
   * - ``char/bench.py``
     - ``make bench-char``: one session for each cell, with what it cost
   * - ``char/compare_liberty.py``
     - two Liberty files compared table by table (``make compare-lib``)
   * - ``char/liberty.py``
     - one corner's Liberty from the JSON of its cells, area from the LEF
   * - ``char/verilog.py``
     - a Verilog model of each cell, and the powered black boxes, from the tt Liberty
   * - ``char/verilog_check.py``
     - the Icarus and Yosys runs of ``tests/test_verilog_models.py``
   * - ``char/logic.py``, ``char/libertyread.py``
     - Liberty expressions and statetables, and a small Liberty reader

Our cells and the kit cells that check the characteriser are described in the same table
form, and ``char.py`` has no case for either.

Arcs and stimulus
-----------------

For each arc in the cell table the driver works out, from the function or the statetable,
every side state that lets the pin switch the output, and the output edge it gives. Where
an arc has a ``when``, only side states that meet it count. When several side states
switch the output, each is first simulated at the four corner points of the table. The
side state that is the slowest at most of those points (the greater sum of delays on a
tie) is swept over the whole grid, and so is any other that is more than 1 % slower than
it at one of them. Every table then takes, point by point, the values of the one with the
greatest delay. A side state that stays within 1 % of the swept one at all four points
would move no delay table by more than that, well inside the 5 % that signoff's arcs check
allows. A transition table can move more, as in ovt_wchb (section Views). In ovt_wchb such
near-equal pairs (the same arc with the other rail's input or RESET_B at either level)
would have doubled a third of the sweeps. An arc whose pin moves the output both ways under one side state is refused.
``tests/test_char_cost.py`` holds the screen on given delays, in both orders. ovt_wchb is
the first cell whose arcs have several side states (up to six, with L_F, RESET_B and the
other rail's node free under an arc of R_T), and its sessions keep one to two of them per
arc. Points that the screen skips are not run, so a screened point that follows a gap in
its row or column starts at the coarsest step and a settling time grown to its own load,
and is refined from there. The screen only ranks side states that run alike, so its step
is a tenth of the transition rather than the sweep's twentieth. In ovt_wchb_ref at tt
this moved two arcs (RESET_B to L_E) to a side state of equal delay and no table by more
than 0.03 %, and cut the screen's time points from 217 k to 123 k.

A cell can have several outputs and several stored nodes. ovt_wchb has R_T, R_F and L_E,
and a statetable of two nodes. Each arc in the cell table then names its output, and the
statetable gives a ``state_function`` for each output (``IQ_T``, ``IQ_F`` and
``!(IQ_T|IQ_F|!RESET_B)``). One transient measures every output that its edge switches,
with every output carrying the point's load as signoff's arcs check loads them, so an L_T
rise under ``R_E`` gives the R_T rise and the L_E fall of the same run. An edge that
serves arcs of several outputs is run once for each of its points. Its run takes the
finest step that any of its outputs asks for and the longest window. Its energy, less
leakage and what the supply put on the rising loads, goes whole into the internal power of
every output that it switched, so a power tool that adds the internal power of each
output that toggles counts such an edge once for each of them. We first shared it equally
among those outputs, but signoff's arcs check divides the supply's energy by the number
of outputs that switch in one change of its own choosing, and where that change was a
side state in which L_E stays low (R_F high or RESET_B low), ovt_wchb_ref's R_T energy
from L_T read 79.6 fJ against 132.6 to 159.2 fJ in ngspice at tt (``make test`` on
2026-12-20). A node that no single vector sets, such as R_T = 1 with R_F = 0, is reached
by the shortest path from a vector that sets both nodes, one input change a step.
``tests/test_char_outputs.py`` holds the two-node statetable against two Muller
C-elements for every vector and state, the paths, the arcs of each output and the shared
runs.

A stored state is reached by a path of input vectors. The first sets the state whatever it
held (for the C-element, both inputs equal), and the others change one input at a time
without disturbing it. Each path is run once, from ngspice's operating point and at a
20 ps step, with every vector held 5 ns. Before the end of the path the output must sit
within 1 % of its rail, and no inner node may move faster than 1 % of the supply per
nanosecond, both over the second half of the last vector, or the vectors are held twice as
long. The voltage of every inner node and of the output 0.2 ns before the end is kept.
Each run of the sweep then starts from an operating point at the side state itself, with
those nodes held at the kept voltages through 100 ohm and let go over the first 10 ps, and
the edge comes 0.2 ns after the start. It is a straight ramp whose 20 to 80 % time is the
index slew. A side state that the inputs set by themselves is simply the operating point.

We ask the inner nodes for a rate and not a level, because a node that a pass device
charges past its threshold creeps on for microseconds. In ovt_celem2_ref the node between
the A and B nfets, charged from the inner node through the A nfet, still moves 28 mV in
the second half of a 10 ns hold, and the B to Y delay after a 5 ns hold is within 0.1 % of
the delay after 10 ns. Starting from the operating point of the side state alone, as if
the hold were endless, moved that delay by 0.8 % and its energy by 1.7 %, so the sweep
keeps the state that the path leaves. These figures, the 4 % below, and those on charge
integration (section Time step) and on the earlier characteriser (its own section) that
name no test, come from probe runs at tt on the extracted netlists, made with the
characteriser's own classes while it was made cheaper. The probe scripts were not kept.

After the edge the run continues until the output is within 1 % of the other rail, for
three times the delay plus transition of the point before in the row, grown by a third of
the load's growth, doubling as needed. The first point of a row keeps the rule of the
earlier characteriser: the longer of the settling time that the first point of the row
before needed and four times its delay plus transition. An output that comes back through 50 % stops the
characteriser with an error, because it has no single delay. A smaller glitch is allowed,
and the transition is timed from the last crossing of the first slew threshold.

Where the return of the pin's edge switches the output back, as for the kit cells and for
RESET_B under ``A&!B_N``, both arcs are measured in one run. The return edge comes after
the first edge's settling time, and later, from 0.625 ns and doubling, until the output and
the inner nodes are quiet as above. Its inner nodes must also start within 1 % of the
supply of where a run of that arc alone would start. After a clear of ovt_celem2ib_r they
do not, because the nodes of the reset stack are still far from their operating point,
and in a full run at tt before the check existed the release delay came out 4 % short
against the earlier characteriser. From the first point where the check fails the
second arc runs alone.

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
       less leakage over that window, and when the output rises less the charge that the
       load took, C_load × VDD × the output's swing over the window (C_load × VDD² once it
       has settled), for each output that rose. Every output that the edge switched is given
       the whole of it
   * - pin capacitance
     - charge from the input source over the swing, at input slew 0.053 ns and the smallest
       load, by the pin's own edge (rise and fall), and their mean
   * - charges
     - integrated by ngspice itself, on a 1 F capacitor fed by a source that follows the
       current of VPWR or of the input source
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
1 ps and 100 ps. A point is run again at the finer step when its own transition asks for
it. The ceiling was 20 ps until ovt_wchb_lowvar, whose L_E rises through three L = 1.0 hvt
pfets in series in up to 35 ns and whose runs then lasted up to 145 ns at 20 ps.
``tests/test_char_outputs.py::test_slow_point_at_its_own_step_agrees_with_fixed_10ps``
holds that edge (RESET_B rising, slew 1.5 ns, load 0.1813 pF, at tt), at its own 100 ps
step, within 0.2 % of a run at a fixed 10 ps in delay and transition and 0.5 % in supply
charge. When it was written the delays were 26.4623 and 26.4611 ns and the charges were
equal to 0.01 fC. Paths to a stored state and constraint searches keep a 20 ps ceiling,
because a run whose output must stand still has no transition to set its step. On the four
cells built before, the change moved no delay or transition by more than 0.32 % and no
energy by more than 0.42 % at tt and ss (ovt_celem2_lowvar's slowest B arc and
ovt_celem2ib_r_lowvar's A rise energy), compared table by table with the Liberty that the
20 ps ceiling gave.
``tests/test_char.py`` holds the fastest ovt_celem2_ref point (slew 0.01 ns, load
0.5 fF, at tt) within 0.5 ps of a run at a fixed 2 ps, in delay and transition. At a
tenth of the transition the A to Y fall transition was 0.61 ps off, so the step was
halved. The kit's inv_1 needs about 1 ps at its fastest points.

ngspice 45 can abort with "timestep too small" on the very last step when the stop time
is a whole number of maximum steps. Stop times are therefore put half a step off that
grid, and a run that still aborts at its stop time is repeated a third of a step longer.

The step also decides how well a charge can be read. The characteriser used to integrate
the saved supply current after each run. Where the step was 6 ps or more and the input
ramp was shorter than a step (slew 0.01 ns), that integral moved by up to 3 % with where
the steps happened to fall relative to the edge: in ovt_celem2_lowvar at tt, A to Y rise
at slew 0.01 ns and 1.34 fF, six runs that differed only in the time of the edge gave
18.93 to 19.26 fC, against 19.21 fC at a fixed 2 ps step. ngspice integrates every charge
it holds with the method and steps it took, so a capacitor fed with the supply current
reads the same charge the circuit moved: the same six runs gave 19.195 to 19.214 fC.
``tests/test_char_cost.py::test_held_start_and_charge_meter_match_a_run_through_the_path``
holds that point, from its held start and at its 20 ps step, within 0.5 % of a plain run
through the whole path at 1 ps, in delay and in supply charge (0.03 % and 0.02 % when it
was written).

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

ovt_wchb is one ``statetable ("L_T L_F R_E", "IQ_T IQ_F")`` of eight rows, one for each
level of L_T, L_F and R_E, in which each node follows its own C-element. R_T and R_F carry
``internal_node`` and ``state_function`` of their node, and L_E has only
``state_function : "!(IQ_T|IQ_F|!RESET_B)"``, since RESET_B reaches only the NOR. The arcs
of R_T are split by ``when`` on the other input of its C-element, as in ovt_celem2 (L_T
under ``R_E`` and ``!R_E``, R_E under ``L_T`` and ``!L_T``), and those of R_F alike. The
remaining side input of a rail arc, the other rail's input, is taken where the delay is
slowest. For the R_F rise that is L_T high with R_T already high, a state that dual-rail
traffic never gives. With R_T idle, as in every valid transfer, the rising R_F also pulls
L_E down through the NOR3, and its rise transition is slower than the table, by more than
5 % at the lightest loads in both sizings. The arcs of L_E from L_T, L_F, R_E and RESET_B
have no ``when`` and take the slowest side state. Leakage is given for each of the 36 stable states, with R_T and R_F in its ``when``.

The Verilog model holds state in a UDP. Its ``specify`` block gives one
conditional path for each timing group, ``if (B) (A => Y) = (rise, fall)``, with the tt
table value at slew index 2 and load index 2 (0.0531 ns, 3.57 fF). A group that only
rises repeats its rise delay in the fall slot. A simulator takes no conditional path while
its condition is x, and the output would then move at once, so each input also has an
``ifnone`` path with the slowest rise and the slowest fall of its groups.

The UDP rows are worked out from the statetable rather than copied from it. For every
combination of 0, 1 and x on the inputs and the held node, ``char/verilog.py`` reads each x
as both 0 and 1, and a row is written where every reading gives the same next state. Rows
are then merged into ``?`` where the next state allows. An x on A thus holds Y = 0 while
B = 0 (``? 0 : 0 : 0``), as a C-element does, where a copy of the statetable rows would
give x. Combinations left out give x.

Power pins are ports under ``USE_POWER_PINS`` and supplies otherwise, in one model, and
with the define the output is x unless VPWR is 1 and VGND is 0, as in the kit's models. The
same script writes ``verilog/blackbox/ovtempo__blackbox_pp.v``, every cell as a black box
with its power pins, for Yosys.

A cell can have several outputs and a statetable of several nodes, as ovt_wchb has with
``statetable ("L_T L_F R_E", "IQ_T IQ_F")``. Its model gets one UDP for each node. We first
find the pins each node depends on (a pin counts when flipping it changes the node's next
state for some levels of the other pins and nodes) and then work out that node's UDP rows
as above. In ovt_wchb this gives IQ_T from L_T and R_E and IQ_F from L_F and R_E, and both
UDPs have the same rows as ovt_celem2's. A node whose next state depends on another node is
refused, because its UDP would see the other node's new value where the table means the held
one. Every output is an ``assign`` of its function with the power-good condition, for
example ``L_E = !((IQ_T | IQ_F) | !RESET_B)``, and has its own ``specify`` paths. An
``ifnone`` path is written only where all of a pin's paths to that output are conditional,
so R_T has them from L_T and R_E, while L_E, whose groups carry no ``when``, has none. The
black box lists every output and input.

In ovt_wchb RESET_B reaches only the NOR, so a reset from x pulls L_E low and leaves R_T
and R_F at x. The C-elements clear once L_T, L_F and R_E are all 0, which a pipeline in
reset provides: every L_E is low, and the sender holds its rails low. The reset check
therefore plays the sequence a user would apply, worked out from the statetable. RESET_B
goes low from an all-x start, then the fewest inputs that clear every node and keep it clear
after the release go to their levels one at a time, and then RESET_B is released. These are
L_T, L_F and R_E at 0 for ovt_wchb, and A at 0 for ovt_celem2ib_r.

``tests/test_verilog_models.py`` runs these models in Icarus:

- The macro netlist compiles with the kit's models under ``USE_POWER_PINS``, and a copy
  with its power connections left out compiles without it.
- Both STRs start at x, go through reset and hold 3 tokens with no x at release and after 20
  output periods, powered and unpowered.
- Every statetable row of both Liberty files is applied with x on the inputs it does not
  care about, from each held state it allows, and every vector with an x is applied from a
  held 0, 1 and x (each pair of them for two nodes). Every output must give the value that
  the row, or every reading of the x, gives. Inputs outside the statetable are held at 1,
  and for ovt_wchb RESET_B is also held at 0 and at x, which shows L_E against every state
  of the rails.
- In the reset sequence each output moves with its Liberty delay. Y of ovt_celem2ib_r
  clears with the slowest clear (its ``ifnone`` path). In ovt_wchb L_E follows the RESET_B
  arcs, and R_T and R_F clear with their R_E arcs under ``!L_T`` and ``!L_F``. Releasing the
  reset of ovt_wchb while the rails are still x must fail. An unpowered output is x.
- Two ovt_wchb stages, one of each sizing, pass four tokens after a reset from x, powered
  and unpowered.
- Yosys's ``hierarchy -check`` passes on the macro netlist with the kit's and our
  powered black boxes, and on the two ovt_wchb stages.

The ovt_wchb tests read a Liberty in ``tests/cases/verilog/`` that was written for them in
the form of ours, with made-up numbers, so they do not wait for the characteriser. Once our
Liberty has ovt_wchb they run on its cells as well.

Deliberate test bugs in ``tests/cases/verilog/`` (a hold row removed, the reset ``ifnone``
removed or 2 ps slow against the 1 ps the check allows, a black box without VNB, a model
with supplies only, the two ovt_wchb C-elements on each other's data pin, a hold row removed
from its R_F C-element) are applied to a copy of the models and each must be caught.

Results
-------

The table gives the tt and ss figures at that Verilog point, read from the committed
Liberty, which ``make lib`` wrote in the change that made the characteriser cheaper
(section Against the earlier characteriser). For ovt_celem2ib_r the second capacitance is that of B_N, and the delays
are the slowest ``when`` group of each edge.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - A to Y rise, ns
     - A to Y fall, ns
     - transition rise / fall, ns
     - capacitance A / B or B_N, fF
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
     - 21.1 / 21.5
     - 32 to 48
   * - ovt_celem2_lowvar, ss
     - 1.830
     - 4.234
     - 0.758 / 0.506
     - 20.8 / 21.2
     - 29 to 43
   * - ovt_celem2ib_r_ref, tt
     - 0.545
     - 0.634
     - 0.198 / 0.144
     - 15.7 / 7.7
     - 10600 to 42270
   * - ovt_celem2ib_r_ref, ss
     - 0.647
     - 0.788
     - 0.238 / 0.167
     - 15.1 / 7.4
     - 670 to 2520
   * - ovt_celem2ib_r_lowvar, tt
     - 2.131
     - 3.860
     - 0.779 / 0.486
     - 21.2 / 13.4
     - 39 to 92
   * - ovt_celem2ib_r_lowvar, ss
     - 2.465
     - 4.492
     - 0.898 / 0.547
     - 20.9 / 13.2
     - 37 to 87

ovt_celem2_lowvar falls about 2.3 times slower than it rises. The fall waits for the inner
node to rise through two L = 1.0 um hvt pfets in series. The B to Y fall is 0.4 to 0.6 ns
faster than A to Y.

The foot device of ovt_celem2ib_r is a third device in the pull-down stack of the inner
node, so its A to Y rise is slower than that of ovt_celem2 (0.545 against 0.404 ns for ref
at tt). Its B_N to Y delays are longer again (0.760 ns rise, 0.742 ns fall), because B_N
goes through the inverter first, and B_N loads only that inverter (7.7 fF).

A fast falling A couples into the held output of ovt_celem2_lowvar. At slew 0.01 ns and
0.5 fF, ss, Y dips from 1.80 V to 1.44 V within 20 ps of the edge and recovers before the
real fall about 4 ns later (seen in an ngspice run of that point at a 2 ps step). The
dip crosses the 80 % slew threshold, so the first characterisation timed the transition
from it and wrote 3.7 ns at tt where the real edge takes 0.4 ns. Signoff's arcs check did
not try that point. The transition is now timed from the last crossing.

Reset pin
---------

ovt_celem2ib_r has an active-low clear. While RESET_B is low, Y is 0 whatever A and B_N
do, and when RESET_B is released with A = 1 and B_N = 0 the C-element fires at once and
Y rises. The cell table names the pin with ``clear = "RESET_B"``, and the first row of the
statetable (``- - L : - : L``) is the clear. The driver checks that this level of the pin
forces the state to 0 in every vector.

RESET_B gets arcs like the other inputs, split by ``when`` on A and B_N. The falls of Y are
``timing_type : clear`` groups, positive unate, with only fall tables. The rise of Y on
release under ``A&!B_N`` is a separate ``combinational`` group, because OpenSTA builds a
clear group from its fall tables alone. Note that OpenSTA leaves clear arcs out of its
paths unless ``sta_preset_clear_arcs_enabled`` is set, as for the kit's flip-flops.

The driver also finds, from the statetable, every edge of another input whose order
against the release decides the state. For this cell these are A falling and B_N rising,
both from A = 1 and B_N = 0 in reset. Each gets a recovery (the release comes first and
the other edge must wait) and a removal (the other edge comes first and the release must
wait). A low pulse on RESET_B clears a held 1 (A = B_N = 0 or A = B_N = 1), so the pin
also gets a minimum pulse width.

.. list-table::
   :header-rows: 1

   * - Liberty group on pin RESET_B
     - related pin
     - table
   * - ``recovery_falling``, ``removal_falling``
     - A
     - ``rise_constraint``, A slew by RESET_B slew
   * - ``recovery_rising``, ``removal_rising``
     - B_N
     - ``rise_constraint``, B_N slew by RESET_B slew
   * - ``min_pulse_width``
     - RESET_B
     - ``fall_constraint``, RESET_B slew

The two edges are placed by their 50 % points, and the constraint is the least gap between
those points at which the cell still stores the value of the intended order. That means
that Y ends within 10 % of its rail and first crosses 50 % at most 10 % later than with the
edges far apart. Where Y must stand, as for the removal, it may stray at most 10 % of the
swing further than with the edges far apart. The far gap starts at 1 ns plus both ramps and
is doubled until Y has settled before the second edge. At the first point of a table the
search runs between minus and plus that gap to 0.5 ps. Every other point starts from the
value of its neighbour (the point before it in its row, or above it): that value is tried,
then a tenth of it above or below, doubling until one run fails and a higher one passes,
and the search ends at 0.2 % of the value, or 0.5 ps if that is more. A trial runs
for twice the time that Y needs to pass after the last edge, and the value found is run
once more for the whole far gap. Within the bracket each trial is where the line through
the margins of its two ends crosses zero. The margin is Y's delay over its far-apart delay,
less 1.1, or where Y must stand, its stray less the far-apart stray and 0.1. Runs just
short of a recovery often leave Y at the wrong level and have no margin. There the trial is
where a push-out that grows as 1 / (gap - gap0) reaches its limit through the two passing
runs nearest the knee, and where the bracket has not halved in two trials, the middle. A
pulse width is never given as shorter than one full ramp of its slew (2.5 ns at 1.5 ns). The tables use the first, middle and last slews of
the delay grid (0.01, 0.122 and 1.5 ns) at the smallest load, 0.5 fF, and where several
side states race, the greatest value is kept.

We take the first crossing of 50 % because a fast related edge that comes while Y is near
50 % couples Y back across, although the cell stores. In runs on the schematic netlist of
ovt_celem2ib_r_lowvar at tt, an A fall at 0.01 ns that came 2.0 ns after the release moved
the last crossing 0.17 ns later. Timed from the last crossing, the first characterisation
gave a recovery of 2.10 ns, where the cell stores from 1.23 ns. At 1.5 ns, 30 % short of
2.10 ns, the cell still stored with its first crossing 0.16 ns early, so signoff's check
would have failed that value.

signoff's arcs check tries each constraint at one point: the cell must store at the value
plus 5 % and be disturbed 30 % short of it. ``tests/test_char_reset.py`` compares the
recovery against A, the removal against B_N and the pulse width at 0.01 ns with a plain
ngspice deck of its own, 15 % either side of each value. On the schematic netlist of
ovt_celem2ib_r_ref at tt these were 324 ps, -228 ps and 259 ps, and the deck agreed.

The Verilog UDP takes RESET_B as a third input, with the row ``? ? 0 : ? : 0``, and an x
on RESET_B leaves Y = 0 where the other inputs would clear it anyway (``0 1 ? : ? : 0``).
The ``specify`` block has a path from RESET_B for each ``when``, and the clear and release
groups under ``A&!B_N`` make one path with both delays. Its ``ifnone`` path gives a reset
from x the slowest clear. It has no timing checks.

The table gives the figures of the committed Liberty, from the same ``make lib``. Delays
are at the Verilog point (0.0531 ns, 3.57 fF), and the fall is the slowest of the three
``when`` groups. The constraints are at 0.01 ns on both pins. A negative removal means
that RESET_B may rise that long before the other edge.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - RESET_B to Y fall / rise, ns
     - recovery against A / B_N, ns
     - removal against A / B_N, ns
     - pulse width, ns
   * - ovt_celem2ib_r_ref, tt
     - 0.492 / 0.620
     - 0.429 / 0.340
     - -0.368 / -0.295
     - 0.314
   * - ovt_celem2ib_r_ref, ss
     - 0.616 / 0.742
     - 0.510 / 0.406
     - -0.444 / -0.354
     - 0.399
   * - ovt_celem2ib_r_lowvar, tt
     - 3.009 / 2.515
     - 1.540 / 1.325
     - -1.389 / -1.161
     - 2.129
   * - ovt_celem2ib_r_lowvar, ss
     - 3.516 / 2.906
     - 1.772 / 1.535
     - -1.596 / -1.339
     - 2.501

With the first characteriser each sizing took 11 to 12 minutes a corner on one thread,
against about 3 for ovt_celem2. It has eight arcs where ovt_celem2 has four, and the
constraints add about 3 minutes. In the side-by-side run of ``doc/ci_times.rst`` the
cheaper characteriser took 3.7 to 5.2 minutes a session, and in that run's session logs
the constraint searches held about half the time points of ref and 30 % of those of
lowvar.

Against the earlier characteriser
---------------------------------

``char/compare_liberty.py`` compares two Liberty files table by table and prints the worst
change of each kind. A value may move 0.5 %, or 1 ps or 0.1 fF where it is smaller than
that. Run on the Liberty of the earlier characteriser (commit cea84e9) against the one
committed now, it gave at tt and ss:

.. list-table::
   :header-rows: 1

   * - kind
     - values
     - worst change, tt / ss
     - past 0.5 %, tt / ss
   * - delay
     - 1176
     - 0.34 % / 0.34 %
     - 0 / 0
   * - transition
     - 1176
     - 0.10 % / 0.10 %
     - 0 / 0
   * - constraint
     - 78
     - 0.12 % / 0.12 %
     - 0 / 0
   * - energy
     - 1176
     - 1.59 % / 1.59 %
     - 154 / 161
   * - capacitance
     - 30
     - 0.57 % / 0.56 %
     - 1 / 1
   * - leakage
     - 36
     - 0.01 % / 0.02 %
     - 0 / 0

The energies moved because the earlier ones integrated the saved supply current (section
Time step). Against runs at a fixed 1 or 2 ps step, the earlier rise energies of
ovt_celem2_lowvar at slew 0.01 ns were 0.5 % low for A and 0.9 to 1.8 % high for B at tt,
and the B rise of ovt_celem2_ref at 0.01 ns and 25 fF 2.1 % high. The other part is the
shorter window after each edge (section Arcs and stimulus). On three rows of each
ovt_celem2 sizing at tt the earlier windows moved the energy by at most 0.5 %, and delays
and transitions not at all. The one
capacitance past 0.5 % is that of RESET_B for a rising edge in ovt_celem2ib_r_lowvar,
13.34 fF before and 13.27 fF now, where a run at a fixed 2 ps gives 13.25 fF at tt.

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
ngspice deck of its own on inv_1, whose two arcs share one run. Run on the tables that
``make charcheck`` builds in the change that made the characteriser cheaper, it gave a
rise energy at slew 0.038 ns and 67.9 fF of 5.441 fJ against 5.445 fJ, a fall energy of
-1.326 fJ both ways, a capacitance of 2.056 fF both ways, and leakage of 3.46 and 5.96 pW
both ways. The rise energy is a small difference of the supply energy (225 fJ) and
C_load × VDD² (220 fJ), and with the saved current integrated afterwards it read 5.28 fJ,
3 % short. The fall energy is negative because the rising input couples charge back into
VPWR through the pfet gate.
