ovtempo design review
=====================

The plan was reviewed before any design work by three reviewers who saw only the
requirements and the plan. Each of them looked for one kind of failure across the whole
design: ordinary operation, limits and mode changes, and budgets. Every finding was checked
against the kit's files or worked through again, and its fix went into the plan. These are
findings 1 to 9, written up in "Design review of the architecture". A second review of the
plan was made later by reading alone, with nothing simulated. Its two cases are findings 10
and 11, from the issue "Cases from a second review of the plan". Both concern parts not
built yet, so neither has been simulated here.

The last column names the check that shows each fix holds. So far only ovt_celem2,
ovt_celem2ib_r and ovt_wchb in both sizings, their Liberty and Verilog, the hold bench, the
ring macro (Muller pipelines, a WCHB pipeline of each sizing, the STR of each sizing,
the kit ring and the kit chains), the rings bench and the CDL lint exist, so several rows
say "not built yet" with the planned check in parentheses. Finding 12 came from the first routed macro. Findings 13 to 17 come from a
review of the change that cuts the rings bench from the macro's extraction, in which one
reviewer ran the first macro through a Magic extraction and a ring probe ("Design review of
the architecture", section Review of the ring-bench change). Findings 18 to 20 come from
the review of the characteriser-cost and ovt_wchb change ("Design review of the
architecture", section Review of the characteriser-cost and ovt_wchb change). Of these,
finding 18 is built, and 19 and 20 wait for the rtz bench. Findings 21 to 25 come from
the review of the lowvar rule and the Liberty limits ("Design review of the architecture",
section Review of the lowvar rule and the Liberty limits), made by reading alone. Of these,
finding 24 is built with the redrawn ovt_wchb_lowvar, and the others wait for the Liberty
limits and ``make sta``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 40 20

   * - number
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - serious
     - A W = 1.0 um lvt pfet drawn as one finger has its gate at y 1.485 to 2.485. Under a
       flipped kit inv_1 that gate is 0.47 um from the hvt gate, where Magic's lvtn.9 asks
       for 0.74 um, and its lvtn (up to y 2.665) is 0.055 um from the hvtp band of the
       flipped row, where KLayout's lvtn.9 asks for 0.38 um. Two of our lvt cells side by
       side, with gates 0.345 um from the edge, leave their lvtn 0.33 um apart against the
       0.38 um of lvtn.2.
     - Every W = 1.0 um device is drawn as two 0.5 um fingers. An lvt gate is kept at
       least 0.56 um from both cell sides and its channel ends at y 2.16 or below. The rule
       table holds these keep-outs (ovtempo architecture, section Template).
     - signoff drc, abutment and routed on ovt_celem2_ref and ovt_celem2_lowvar, run in
       CI (``make test``). ovt_wchb_ref and ovt_wchb_lowvar pass drc in the same run, the
       latter since it was redrawn to 58 sites (LU.2 and LU.3 had failed at 76). The
       abutment of ovt_wchb_ref with ovt_celem2_ref and a kit band cell corner to corner
       across a VPWR rail breaks hvtp.1 and hvtp.2, the ref-cell corner case of finding 12,
       and the macro keeps ref cells to R0 rows for it
   * - 2
     - serious
     - If the rtz chain starts with every rail high, it clears in the same order even with
       the NOR3 reset input cut, because the full rails already hold every L_E low. The good
       and the faulty build both deliver 32 values with no error, so the reset-cut fault
       goes unnoticed.
     - The first start state holds a "1" in stage 1 and a "0" in stage 3, with stages 2
       and 4 empty and the bucket's enable high. Without reset both stale tokens reach the
       bucket, and the token count must be exactly 32. The all-high start stays as the
       second state. Finding 10 shows that this start state still needs the bucket's
       enable low during reset.
     - not built yet (reset-cut ``[[fault]]`` against ``spec:wchb_ref_rtz_tokens``)
   * - 3
     - serious
     - In a 6-stage STR with only the closing A to Y arc disabled, OpenSTA still breaks five
       neighbour loops by itself (Y_i to A_i+1 to Y_i+1 to B_N_i). ``check_setup -loops``
       counts loops even when all their arcs are disabled, so a check on it could never
       pass.
     - Every arc from an acknowledge input is disabled (B_N to Y, R_E to R_T, R_F and L_E,
       and the head flag's inputs), plus one forward arc. The check is that
       ``report_disabled_edges`` lists no edge disabled only as "loop" (ovtempo
       architecture, section Ring macro).
     - not built yet (macro STA script, and a test that drops one disable and must fail)
   * - 4
     - serious
     - signoff builds one circuit from a deck and does not follow ``source`` inside
       ``.control``. Rings run as separate circuits from one deck would lose the corner,
       the models and the extracted cells, or stop with an error. One circuit holding every
       ring took more than 12 minutes at a 2 ps step.
     - rings is a command bench with one ngspice session for each corner and one sourced
       circuit for each ring, each including ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.
       Codes are swept with ``alter``, and a run covers start-up plus three periods at a
       20 ps maximum step (eight periods since finding 15). The time measured at ss is the
       bench's ``minutes``.
     - the rings bench at tt and ss in ``signoff run``, its time in ``doc/ci_times.rst``, and
       ``tests/test_rings_bench.py::test_kit_ring_period_at_its_step_within_half_a_percent_of_2ps``.
       The kit ring read 0.75 % long at 20 ps, so it runs at a 10 ps step, where it is
       0.18 % from a 2 ps run (Rings bench, section Step)
   * - 5
     - serious
     - A WCHB head latch C(RESET_B, !L_E) fires when reset is released, because L_E is
       still low from reset. Its rail can then never return to zero, and the ring locks
       full.
     - The head flag is an ovt_celem2, Y = C(RESET_B, R_T_k), which disarms the head once
       stage k has taken the injected token. Stage k sees
       ``L_T = RESET_B & (R_T_in | !Y)`` and ``L_F = RESET_B & R_F_in``.
     - not built yet (rings bench, the WCHB ring oscillating from reset at tt and ss)
   * - 6
     - serious
     - No ring placed ovt_celem2 or ovt_inv_x2, so the routed check fails its uses item for
       four cells.
     - The head flags are ovt_celem2 of the ring's sizing, and every ring drives its output
       pin through an ovt_inv_x2 of its sizing.
     - not built yet (signoff routed on the ring macro). Until the WCHB rings exist, a
       four-stage pipeline of ovt_wchb of each sizing in the macro gives the routed check
       its use of that cell. ovt_wchb_lowvar joined the macro once it was redrawn to 58
       sites (26.68 um), inside the 27.14 um between the macro's taps
   * - 7
     - serious
     - signoff's 8 or 12 mismatch samples and the study's 40 seeds are independent draws.
       For equal true sigma their sigma ratio ranges from 0.65 to 1.75, so no window can
       catch a factor of 2 without also failing clean builds.
     - The two are compared on the same samples. The study's numpy code reads signoff's
       mismatch run logs and must match each sample's period within 0.1 % and sigma/mean
       within 1 %.
     - not built yet (pytest on committed run logs, and the comparison in the study run)
   * - 8
     - minor
     - The ff, sf and fs Liberty files are committed but CI builds only tt and ss, so a
       rebuilt rule over every Liberty file has nothing to compare for those three corners.
     - CI's rebuilt rules cover tt and ss. ``make corners`` compares all five.
     - not built yet (signoff rebuilt in CI and in ``make corners``)
   * - 9
     - minor
     - The budget of 22 CPU minutes for characterisation holds only at a step of about
       20 ps, which resolves a 40 ps delay in one or two steps while we ask for 2 ps.
     - The characteriser states its step, and a test holds the fastest ovt_inv_x1_ref grid
       point within 0.5 ps of a 2 ps run.
     - ``tests/test_char.py::test_own_step_agrees_with_fixed_2ps`` on ovt_celem2_ref, the
       fastest cell so far (ovt_inv_x1_ref is not drawn yet). The stated step is a
       twentieth of the point's output transition, from 1 ps to 20 ps. At a tenth the
       test failed (A to Y fall transition 0.61 ps off), so the step was halved.
   * - 10
     - serious
     - RESET_B only forces L_E low and leaves the C-elements alone, so reset cannot clear a
       stage whose receiver holds R_E high, as the rtz bench does. In the first start state
       (R_F_3 = 1, stage 4 empty, bucket enable R_E_4 = 1, RESET_B = 0) stage 4 sees
       C(1, 1) and R_F_4 rises at once. L_E_4 = 0 then clears stage 3, but R_F_4 holds, so
       the stale "0" reaches the bucket and a correct cell gives 33 tokens. In the second
       start state, with the enable high, the rails of stage 4 stay high through reset.
     - The cell table and the datasheet of ovt_wchb will state that while RESET_B = 0 the
       source drives zeros and the receiver holds R_E low. The bucket holds its enable low
       during reset in both start states and raises it after release. The rule stands in
       ``signoff/pending`` (``unbuilt:case:wchb_reset_receiver``) until ovt_wchb is built.
     - not built yet (rtz bench, reset-cut fault)
   * - 11
     - serious
     - The STR and WCHB rings of the macro can be dead while every binding check passes.
       The rings bench sources its own SPICE circuits, nothing ties them to the macro's
       structural Verilog, and every STR and WCHB ring row is stretch.
     - The bench's ring circuits come from the routed macro itself, cut from its flat
       extraction and held to its structural Verilog (findings 13 and 14), and binding rows
       fail unless every ring starts from reset and keeps oscillating, with the planned
       token count in the STR and WCHB rings.
     - STR and kit ring: ``rings_str_*_tokens``, ``rings_str_*_cycles`` and
       ``rings_kit_ring_cycles`` in ``signoff run`` at tt and ss, and
       ``tests/test_rings_bench.py::test_str_without_junction_inverters_stops`` (0 cycles).
       That case still reads 3 tokens, because the token rule takes each junction's
       inversion from the design. It is a strict expected failure and the miss
       ``miss:rings:str_tokens_from_design``. WCHB ring not built yet
   * - 12
     - serious
     - Found by the first routed macro, not by a review. A cell with lvt pfets can't draw
       the kit's HVTP band, because no HVTP may come within 0.38 um of its LVTN. Two such
       cells meeting corner to corner across a shared VPWR rail, with kit cells on the
       other diagonal, leave two HVTP pieces touching at a point, and KLayout reports
       hvtp.1 and hvtp.2 there. signoff's abutment sample passed ovt_celem2_ref without
       hitting this arrangement. It hit it once ovt_wchb_ref joined the library, and no
       longer does since ovt_wchb_lowvar went to 58 sites, so the sample is no test of it.
     - lowvar cells use hvt pfets and draw the full band. ref cells are placed in R0 rows
       only, so no VPWR rail has one on both sides. No cell-level fix exists for ref (any
       band ends at the row edge come within 0.38 um of each other at some site offset),
       so the rule stays listed as a miss in ``signoff/pending``
       (``miss:abutment:ref_cell_corners``).
     - signoff routed (KLayout DRC of the macro), run in CI
   * - 13
     - serious
     - Joined through devices and capacitors, the two pipelines of the first macro, which
       share no net, came out as one circuit of 68 nets, linked by 63 coupling capacitors
       between the ref and lowvar pipelines (the largest 0.23 fF). In the full macro each
       ring's cut would be most of the macro. A shared control pin or tie cell would join
       rings the same way.
     - Nets are joined through device terminals only, never through a supply or a body. A
       coupling capacitor that leaves the cut becomes a capacitor to VGND, and the total is
       printed. Each ring has its own control pins, and each cut must hold exactly the
       instances that the structural Verilog gives its ring.
     - ``tests/test_rings_bench.py::test_macro_cuts_into_separate_rings`` (the four
       pipelines of the first macro and the five new rings cut apart, each with its own
       devices and nets), ``tests/test_rings_cut.py`` (a device joining two rings, a
       device of another instance, one device short or over)
   * - 14
     - serious
     - KLayout's merge stored no instance names, so Magic numbered the cells in file order
       (pipe_ref_stage0 became ovt_celem2_ref_2), and Magic keeps one name per net, so two
       of four stage outputs could be reached only as the next stage's A. The token rows
       could not be read.
     - The merge keeps the DEF instance names as GDS property 61 and puts a top-cell label
       with the DEF net name on a routed wire of every signal net. A missing name fails the
       bench.
     - ``tests/test_merge_gds.py`` (names and labels in the merged GDS),
       ``tests/test_rings_bench.py::test_missing_label_fails`` and
       ``test_missing_instance_name_fails``
   * - 15
     - serious
     - A healthy ring of 8.3 ns period whose output first rises 8.2 ns after release, run
       for start-up plus three periods (about 34 ns), shows only two cycles in the second
       half of the run, where the row asks for 3.
     - Every run lasts start-up plus at least eight periods of the slowest code, so its
       second half holds four or more.
     - the bench fails a ring whose run holds fewer than eight periods after its first
       output edge, ``rings_*_cycles`` at tt and ss in ``signoff run``, and
       ``tests/test_rings_bench.py::test_healthy_rings_run_at_ss``
   * - 16
     - moderate
     - Counting the stages whose output differs from the next one gives an even number
       around any ring, so a healthy STR with three inverted junctions never reads 3.
       Counting WCHB stages with a rail high reads 2 to 6 for two tokens, because a token
       spans two or three stages while it hops.
     - STR: a token is a junction where Y_i xor Y_i+1 xor inv_i is 1. WCHB: a token is a
       run of consecutive stages with a rail high, the head taken as a wire, and both rails
       high is an error.
     - STR: ``tests/test_rings_measure.py::test_reset_str_holds_three_tokens`` and
       ``test_one_or_five_tokens_fail_the_row`` (each count in two orders of junction
       values). WCHB counter not built yet
   * - 17
     - moderate
     - If every fault rebuilt the macro and replayed the rings, faults would take about
       35 minutes and CI about 78. A ``minutes`` time-out measured on 8 cores leaves no
       margin on 2.
     - Only the swapped-code fault rebuilds the macro, and ``minutes`` carries a margin for
       2 cores.
     - rings ``minutes`` = 5 against 1.12 minutes at ss in the CI run of
       ``doc/ci_times.rst``, and 1.66 minutes in a ``signoff run --only spec`` in the working
       tree. The swapped-code fault is not built yet
   * - 18
     - serious
     - With the three changes of the first trial (saved vectors only, 1 ns leads, searches
       bracketed from the neighbour) the four built cells would still take about 28 CPU
       minutes at tt and ss, against 22 planned for all 18. ovt_wchb has 64 extracted
       fingers, at least 18 delay tables and 70 side-state cases, about 44 CPU minutes for
       its four sessions, so the library would take about 92 CPU minutes and CI about 87
       minutes on 2 cores.
     - One transient measures every output that switches, and the return edge gives the
       opposite arc in the same run. Side states are screened at a table's four corner
       points and only the slowest is swept. make starts the longest sessions first.
       ovt_wchb's cost is measured with ``make bench-char`` before it is drawn, and every
       added cell records a 2-core CI time. The 60-minute limit stays.
     - The characteriser part. The eight sessions of the four built cells took 33.6 % of
       the CPU time of the old characteriser, run side by side on one machine, each
       under 80 MB (CI step times, section Characterisation sessions). Each stored state is reached once at a 20 ps
       step and held at the start of every run from it, a return edge shares its first
       edge's run where its nodes start where a run of its own would, charges are
       integrated by ngspice, and constraint searches start from the neighbouring point.
       make starts the sessions of our cells longest first (``LONGEST_FIRST``), and CI
       took 20 min 1 s on 2 cores. ``tests/test_char_cost.py`` holds the screen (the
       slowest side state kept, given in both orders, and one within 1 % of it not swept),
       the pairing of return edges, a lead too short for an inner node, a bracket that
       misses and widens, the searches, and runs against a second simulation. ovt_wchb
       was measured with ``make bench-char`` on its schematics before it was drawn, at
       2788 CPU seconds for its four sessions. A 100 ps step ceiling for slow edges, held
       by ``tests/test_char_outputs.py`` against a 10 ps run, a 1 % margin before a second
       side state is swept, and a coarser screen brought the extracted sessions to about
       54 CPU minutes. One transient measures every output that an edge switches
       (``tests/test_char_outputs.py``). With ovt_wchb, CI took 50 min 20 s on 2 cores
       (CI step times, section ovt_wchb). The projection for all 18 cells is about 68 minutes and
       is listed in ``signoff/pending``
   * - 19
     - serious
     - ngspice-45 runs an Icarus co-simulation once in a session. A second transient reports
       "This VVP simulation has already run" and mismatched input counts and its measure
       fails, ngspice hung after ``reset``, and two d_cosim instances in one circuit
       crashed it. The second rtz start state would read 0 values, or hang, so a correct
       build would fail ``wchb_*_rtz_tokens``.
     - Source and bucket are one Verilog module with one d_cosim instance. rtz is a command
       bench with one ngspice process for each start state and sizing, and a run lasts
       until the bucket has been idle for a stated time at ss after the last value, so a
       33rd or 34th value is not cut off.
     - not built yet (rtz at tt and ss in signoff, and the reset-cut fault caught with 34
       values)
   * - 20
     - moderate
     - In the all-high start, stage 4 clears during reset while the bucket holds its enable
       low, which is an illegal value and an out-of-order edge, so a correct build would
       fail errors = 0.
     - The bucket judges nothing while RESET_B is low, counts an error for a stage-4 rail
       still high at release, and checks the order from release on. The first start state
       no longer sets the bucket's enable high.
     - not built yet (bucket tests on recorded sequences, and rtz in signoff)

   * - 21
     - serious
     - A max_capacitance set where each output reaches 1.5 ns at ss falls below the loads
       the cells drive in their own rings. ovt_celem2ib_r_lowvar's Y reaches 1.5 ns at
       about 13.6 fF and drives about 34 fF in the STR, the 76-site ovt_wchb_lowvar's R_T
       was at 1.568 ns already at 0.5 fF, and ovt_wchb_ref's L_E reaches it at about 26 fF
       against the 30.9 fF of the R_E it drives. Every lowvar net would be flagged and
       every table extrapolated.
     - Each cell's grid covers what it really sees: slews up to 1.5 times the slowest edge
       reaching its inputs in the macro at ss, loads up to twice its heaviest output load
       there. An input's max_transition is its grid's largest slew, and an output's
       max_capacitance is where it reaches the library's largest slew. A grid whose first
       point already passes that fails the session.
     - not built yet (a test that each output's max_capacitance covers its heaviest macro
       load, and ``make sta`` in ``make test``). The heaviest loads and transitions of the
       redrawn ovt_wchb_lowvar in the macro are in the design notes, section ovt_wchb
   * - 22
     - serious
     - Grids of their own for each output break the one transient that measures every
       output of an edge. For ovt_wchb_ref at ss, R_T's grid would end near 79 fF and L_E's
       near 26 fF, so an L_T edge at R_T's top load makes L_E fall about 0.6 ns (45 %)
       slower than signoff's arcs deck allows, which loads every output alike.
     - One grid for each cell, shared by its outputs. max_capacitance stays a value of each
       pin.
     - not built yet (signoff arcs on ovt_wchb once the grids change)
   * - 23
     - serious
     - ovt_wchb's RESET_B is no statetable input. With L_T = R_E = 1 the C-elements hold 1
       through reset, so a clear level would fail ("RESET_B does not clear the state"), and
       there is no recovery, removal or pulse width to simulate 30 % short.
     - No reset constraints on ovt_wchb. Its RESET_B to L_E arcs stay. A pipeline clears as
       L_E ripples back, and the README gives the reset length of four stages from the rtz
       bench.
     - the Liberty of both sizings has no reset constraint on ovt_wchb (signoff liberty and
       logic in CI). The reset length waits for the rtz bench
   * - 24
     - serious
     - Counted with the layout's own column rule, a signal path at L = 0.93 um with every
       short device in two 0.5 um fingers is 32 columns and 28.64 um, 63 sites, and no
       W = 1.0 um finger fits the strip.
     - 58 sites (27 columns, 26.49 um) hold only with the feedback pairs and the reset
       inverter as one W = 0.5 um finger each and the output keeper as two. The drawn cell's
       width comes from its generator, the signal-path L comes down if it must, and the
       spread probe is run again on the drawn sizing and its extraction.
     - ovt_wchb_lowvar drawn by ``layout/wchb.tcl`` at 58 sites with a signal path of
       L = 0.93 um (LEF size 26.68 by 2.72 um), passing signoff drc (LU.2 and LU.3 among
       Magic's rules, with the cell between taps), lvs and routed, which places its
       four-stage pipeline in the macro, in CI. The spread probe ran on the schematic and
       on the extraction (design notes, section ovt_wchb, Sizing): extracted, the 58-site
       ring spreads 28.1 % against 29.1 % for the 76-site layout and 39.7 % for ref
   * - 25
     - moderate
     - The kit ships no Liberty at 85 C and 1.8 V (its nearest are tt_100C_1v80 and
       ss_100C_1v60), so ``make sta`` would time the kit ring, the inv_1 stand-ins and the
       buffers at another voltage and temperature than our cells, and step 8's period
       cross-check would compare unlike runs.
     - The kit cells that the macro uses are characterised at tt_085C_1v80 and
       ss_085C_1v80 by our characteriser on their own SPICE, and ``make sta`` reads those.
     - not built yet (``make sta`` and, in step 8, the period cross-check)

Other results
-------------

The hold pulse was worked through again and stands. A charge of 25 fC moves a floating
inner node of 10 to 15 fF by 1.7 to 2.5 V, while a W = 1.0 um, L = 0.5 um lvt keeper sags
by only about 12 to 90 mV against 5 uA at ss. The hold bench now runs it (Hold bench,
sections Results and The printed listing). The outputs of both ovt_celem2 sizings move by less than
0.1 % of the rail at tt and ss. The printed listing flips in two of its four cases, which
the test ``tests/test_hold.py::test_printed_listing_flips_and_ours_hold`` requires, and the
open-feedback fault (``tests/faults/open_feedback.patch``) fails ``celem2_ref_hold`` with
0.1008 at tt and 0.0686 at ss. In the printed listing's third floating case (Y = 0,
A = 0, B = 1) the charge is shared with the nodes that its on devices join to the inner
node, which sags only to about 0.9 V, so the output still reads 0.909 of the rail. That
case is listed as a miss in ``signoff/pending``.

One change was made while the plan was fixed. The macro is placed and routed by an
OpenROAD Tcl flow on the structural netlist, with no synthesis and no repair step, so
nothing can resize or buffer a ring, and the macro can be built before any cell has
Liberty (ovtempo architecture, section Ring macro).
