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

The last column names the check that shows each fix holds. So far only ovt_celem2 and
ovt_celem2ib_r in both sizings, their Liberty and Verilog, the hold bench, the first routed
macro (Muller pipelines of both cells) and the CDL lint exist, so most rows say "not built
yet" with the planned check in parentheses. Finding 12 came from the
first routed macro.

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
       CI (``make test``)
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
       20 ps maximum step. The time measured at ss is the bench's ``minutes``.
     - not built yet (rings bench at tt and ss, its time in the CI table, one ring at 20 ps
       held within 0.5 % of a 2 ps run)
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
     - not built yet (signoff routed on the ring macro)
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
     - The bench's ring circuits will be generated from the macro's structural Verilog,
       and the rings bench will fail unless every ring starts from reset and keeps
       oscillating, with the planned token count in the STR and WCHB rings. The rule stands
       in ``signoff/pending`` (``unbuilt:case:rings_from_macro``) until the bench is built.
     - not built yet (rings bench on circuits generated from the macro's Verilog)
   * - 12
     - serious
     - Found by the first routed macro, not by a review. A cell with lvt pfets can't draw
       the kit's HVTP band, because no HVTP may come within 0.38 um of its LVTN. Two such
       cells meeting corner to corner across a shared VPWR rail, with kit cells on the
       other diagonal, leave two HVTP pieces touching at a point, and KLayout reports
       hvtp.1 and hvtp.2 there. signoff's abutment sample passed ovt_celem2_ref without
       hitting this arrangement.
     - lowvar cells use hvt pfets and draw the full band. ref cells are placed in R0 rows
       only, so no VPWR rail has one on both sides. No cell-level fix exists for ref (any
       band ends at the row edge come within 0.38 um of each other at some site offset),
       so the rule stays listed as a miss in ``signoff/pending``
       (``miss:abutment:ovt_celem2_ref_corner``).
     - signoff routed (KLayout DRC of the macro), run in CI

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
