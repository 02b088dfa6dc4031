ovtempo design notes
====================

ovtempo cells are drawn by Magic Tcl scripts on one row template, so that every cell can
sit beside any sky130_fd_sc_hd cell, flipped or not, in a row of the kit's own taps. The
scripts are in ``layout/``: ``rules.tcl`` holds every number of the template and the
drawing rules once, ``paint.tcl`` the shared procedures (rails, wells, implant bands, pins, gate
columns and their diffusion contacts) and one script for each topology paints and labels
both sizings.

Template
--------

The numbers below are the ones in ``layout/rules.tcl``.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - height, site
     - 2.72 um, unithd (0.46 um); every width is a whole number of sites
   * - rails
     - met1 VGND at y -0.24 to 0.24 and VPWR at 2.48 to 2.96, li1 under both (y ±0.085
       about the cell edges), full width, with mcon on every li1 track
   * - nwell
     - x -0.19 to width + 0.19, y 1.305 to 2.91
   * - nsdm, psdm
     - full-width bands at y -0.19 to 1.015 and 1.355 to 2.91
   * - areaid.standardc
     - the cell boundary
   * - pins
     - li1, a 0.17 um label square centred on a li1 track point
       (x = 0.23 + 0.46 i, y = 0.17 + 0.34 j)
   * - taps
     - none in a cell; the block places sky130_fd_sc_hd__tapvpwrvgnd_1

Magic writes implants and the standard-cell area marker from device types, and our
devices have no standard-cell device type, so the bands go in as ``MASKHINTS_*``
properties. An lvt cell also carries one LVTN rectangle over all of its gates, grown by
0.18 um, so that Magic never leaves two LVTN pieces closer than the 0.38 um spacing rule.

The kit's cells draw HVTP across their full width from y 1.25 to 2.72, and the next row
up is flipped, so an LVTN edge of ours meets HVTP both beside the cell and above it. We
keep every gate 0.56 um or more from either side (0.18 um of LVTN plus 0.38 um of
spacing) and end every pfet channel at y 2.125, below the 2.16 limit. Every W = 1.0 um
device is drawn as two 0.5 um fingers, which keeps ndiff 0.34 um under the nwell and the
pfet channel clear of the band. LVS merges the fingers back into one device.

A cell whose pfets are hvt (the lowvar sizing) draws the same full-width HVTP band as the
kit and abuts like a kit cell. A cell with lvt pfets (the ref sizing) can't: no HVTP may
come within 0.38 um of its LVTN, which reaches y 2.305, so it leaves a hole in the band.
Side by side and under a flipped kit cell that hole is harmless, but two such cells that
meet corner to corner across a shared VPWR rail, with band cells on the other diagonal,
leave two HVTP pieces touching at a point, which breaks hvtp.1 and hvtp.2. The first
routed macro, built with a trial standard-Vt lowvar that also left a hole, showed exactly
this. Because every site offset between rows gives some pair of band ends closer than 0.38
um, no HVTP strip at the cell's sides helps, and a slice of band above the pfets would be
0.035 um thick. So we ask for a placement rule instead: ref cells go in R0 rows only,
which keeps them to one side of every VPWR rail. ``block/flow.tcl`` places them that way,
and the rule stays on the pending list as a miss of the ref cells.

ovt_celem2
----------

``Y = C(A, B)``: the output follows A and B when they agree and holds otherwise. A series
pull-down and pull-up on A and B drive the inner node ``Y_N``, and the output inverter
drives ``Y``. The hold path is a keeper from ``Y_N`` through a device gated by ``Y`` into
a parallel pair on A and B, on each rail. When the inputs disagree exactly one of the pair
conducts on the side that holds the present state, and when they agree the keeper on the
losing side is off, so the stack never fights it.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - A, B
     - input
     - C-element inputs
   * - Y
     - output
     - ``C(A, B)``
   * - VPWR, VGND
     - power
     - met1 rails
   * - VPB, VNB
     - power
     - nwell and substrate, tied by the row's taps

The printed reference listing (QDI Buffer - A More complicated example, section "Buffer
chain") leaves the feedback pair open: nodes ``d_1``, ``d_3`` and ``s_4`` touch one device
terminal each, so ``Y_N`` floats whenever A and B disagree while Y is low, and while Y is
high with A = 1 and B = 0. Our schematics connect the pairs to ``n2`` and ``p2``. The CDL
lint (``cells/cdl_lint.py``) fails any inner node that only one device terminal touches;
the printed listing is kept in ``tests/fixtures/`` as a case that must fail it.

Layout
~~~~~~

Each rail has one diffusion strip of twelve gate columns. A column's poly is the gate of
an nfet and a pfet that share a net, so no poly crosses between strips. From left to right
the columns are the main stack (B A A B), the feedback pair and keeper (B A A Y Y B) and
the inverter (Y_N Y_N), with the regions between them as below.

.. list-table::
   :header-rows: 1

   * - region
     - nfet strip
     - pfet strip
     - routed by
   * - 0, 4, 10, 12
     - VGND
     - VPWR
     - li1 straight to the rail
   * - 1, 3
     - n1
     - p1
     - li1 bar between the strip and the rail
   * - 5, 7, 9
     - n2
     - p2
     - li1 bar between the strip and the rail
   * - 6
     - VGND
     - VPWR
     - met1 tab from the rail, over the n2 and p2 bars
   * - 2, 8
     - Y_N
     - Y_N
     - li1 wall across the channel
   * - 11
     - Y
     - Y
     - li1 wall across the channel

The B columns are joined by a poly bar above the pfet strip. The A pairs, the Y pair and
the Y_N pair are joined by short poly bars in the channel between the strips, where the
poly contacts sit on one li1 track (y = 1.19). A second li1 track (y = 1.53) carries Y_N
from wall to wall and down onto the inverter's poly contact. Y crosses that drop on a
short met1 strip from its poly contact to the output wall, which the LEF lists as part of
pin Y. Pins are A (y = 1.19, between the two A contacts), B (y = 1.19, beside its
contact on the first column) and Y (y = 1.53, right of the output wall). The inner node
carries the label ``Y_N``, the name in the CDL, so that a bench can reach it in a patched
layout.

Sizings
~~~~~~~

Both sizings share the layout order above. ``ref`` uses the reference listing's device
for every transistor. ``lowvar`` was chosen by the ring study in ``study/sizing``
(``python3 study/sizing/run.py``, a ring of five C-elements with tied inputs closed by an
inverter, schematic level, 85 C, 5 ps maximum step), which compared L and threshold
flavours for the spread of the ring period over the five process corners.

.. list-table::
   :header-rows: 1

   * - sizing
     - nfet, pfet
     - L main stacks, feedback, inverter (um)
     - width
     - area (um2)
     - ring period at tt (ns)
     - corner spread (%)
     - mismatch sigma/mean (%)
   * - ovt_celem2_ref
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.5, 0.5, 0.5
     - 23 sites
     - 28.78
     - 7.49
     - 32.8
     - 0.22
   * - ovt_celem2_lowvar
     - nfet_01v8, pfet_01v8_hvt
     - 1.0, 0.5, 1.0
     - 29 sites
     - 36.29
     - 39.0
     - 26.5
     - 0.26

Corner spread is (max - min) / tt over tt, ss, ff, sf and fs, and mismatch is over 8 fixed
seeds at tt. Among the candidates, only standard-Vt pfets did better (22.1 % for the same
lengths), but a standard-Vt pfet must stay 0.36 um from HVTP, so that cell would leave the
same hole in the band as ref and fail signoff's abutment check, as it did in our trial.
The long main stacks and inverter carry the signal, and their longer channels lower the
corner spread. Mismatch is not better than ref (0.26 % against 0.22 %). The hvt pfets cost
some of it (at L = 0.5 um the study gave 0.36 % for hvt pfets against 0.23 % for
standard-Vt ones), and 8 samples can't separate 0.26 % from 0.22 % anyway. The feedback
devices only hold the state, so they stay at 0.5 um to keep the load on ``Y_N`` and ``Y``
small. The price is speed: the lowvar ring is about five times slower than ref.

Areas are signoff's ``area_um2`` figures from ``signoff run signoff/ovtempo.toml``. The
kit has no C-element; its usual stand-in, sky130_fd_sc_hd__maj3_1 with Y fed back to one
input, is 8 sites (10.01 um2), so ref is 2.9 times its area. Delay, energy and leakage of
both sizings are in ``doc/characterisation.rst``. A comparison with that kit stand-in has
not been simulated yet.

ovt_celem2ib_r
--------------

``Y = C(A, !B_N)``, and ``Y = 0`` while ``RESET_B = 0``. This is the stage of the
self-timed ring: A is the request from the previous stage and B_N the next stage's output,
taken inverted, so a pipeline needs no inverters between the stages. The core is the
ovt_celem2 circuit, with B made from B_N by an inverter in the cell.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - A
     - input
     - C-element input
   * - B_N
     - input
     - C-element input, inverted
   * - RESET_B
     - input
     - active-low reset, Y = 0 while low
   * - Y
     - output
     - ``C(A, !B_N)``
   * - VPWR, VGND, VPB, VNB
     - power
     - as ovt_celem2

Reset acts on the inner node. Both pull-down branches of ``Y_N`` (the main stack and the
keeper) return to VGND through one foot nfet gated by RESET_B, and a pfet gated by RESET_B
pulls ``Y_N`` to VPWR. While RESET_B is low the foot is off, so nothing can pull ``Y_N``
down, and the pfet charges it whatever state it powered up in. Once ``Y_N`` is high, Y is
low and the pfet keeper agrees with the reset. After release the cell behaves as a C-element
from the state Y = 0, so Y rises at once if A = 1 and B_N = 0 during reset. The price is a
third device in the pull-down stack, which slows the rise of Y.

``tests/test_reset.py`` runs both extracted cells at tt and ss, 85 C, from every input pair
with ``Y_N`` started at 0 and at VPWR (``.ic``) and RESET_B low for 6 ns. In all 32 runs Y
stays under a tenth of the rail during reset and reaches the C-element's value after
release. The same test drops the reset pfet from a copy of the schematic and must see Y
held high during reset.

The swapped-inputs fault (``tests/faults/swapped_inputs.patch``) exchanges A and B_N of
ovt_celem2ib_r_ref in the layout and the schematic alike, so DRC and LVS still pass
(``signoff run signoff/ovtempo.toml --only drc,lvs`` on a patched copy after ``make
views``). signoff's
faults check replays it and its logic check catches it: the patched cell stays at 0 where
the model says 1 after A rises with B_N = 0 (``signoff run signoff/ovtempo.toml``).

Layout
~~~~~~

The foot net takes the place of VGND in the core's pull-down regions, and no diffusion
region can be both VGND and foot, so the cell has three diffusion strips with a 0.27 um
gap between them. The left strip is the B_N inverter, the middle one the ovt_celem2 core
(B A A B B A A Y Y B) and the right one the output inverter (Y_N Y_N) and the reset pair
(RESET_B RESET_B), whose nfet regions are VGND, foot, VGND and whose pfet regions are
VPWR, ``Y_N``, VPWR.

.. list-table::
   :header-rows: 1

   * - net
     - routed by
   * - B
     - li1 on the low track from the inverter's wall to the first B column's poly contact
   * - A
     - li1 on the low track between its two poly contacts, as in ovt_celem2
   * - foot
     - met1 at the n-contact height (y = 0.76) over the core's five foot regions and the
       reset nfet's middle region
   * - Y_N
     - li1 on the upper track from the first wall to the output inverter's poly contact,
       and met1 at the p-contact height (y = 1.95) from the second wall to the reset pfet
   * - Y
     - met1 on the low track from its poly contact to the output wall

Pins are B_N (y = 1.19, left of its contact), A (y = 1.19, between the A contacts),
RESET_B (y = 1.19, at the reset pair's contact) and Y (y = 1.53, right of the output
wall). ``Y_N`` is labelled as in ovt_celem2.

.. list-table::
   :header-rows: 1

   * - sizing
     - nfet, pfet
     - L inverter and core main stacks, feedback, output and reset (um)
     - width
     - area (um2)
   * - ovt_celem2ib_r_ref
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.5, 0.5, 0.5
     - 32 sites
     - 40.04
   * - ovt_celem2ib_r_lowvar
     - nfet_01v8, pfet_01v8_hvt
     - 1.0, 0.5, 1.0
     - 43 sites
     - 53.80

The lowvar lengths follow ovt_celem2_lowvar. The foot is in series with the main stack,
so it gets the main stack's length, and the reset pfet shares its gate column. Areas are
signoff's ``area_um2`` figures from ``signoff run signoff/ovtempo.toml --only
routed,drc,lvs,abutment,lef,pex``.

ovt_wchb
--------

ovt_wchb is the weak-conditioned half buffer of the reference ("QDI Buffer - A More
complicated example", sections Circuit implementation of a Buffer and Buffer chain). Two
C-elements of ovt_celem2's circuit give R_T = C(L_T, R_E) and R_F = C(L_F, R_E), an
inverter gives RESET = !RESET_B, and a NOR3 gives L_E = !(R_T | R_F | RESET). RESET_B
reaches only the NOR3, so a stage empties under reset once its L_T, L_F and R_E are low,
which a pipeline in reset provides: every L_E is low and the sender holds its rails low.
The inner nodes ``R_T_N`` and ``R_F_N`` and the net ``RESET`` are labelled in the top cell.

Layout
~~~~~~

Each sizing is one diffusion strip. From left to right it holds the reset inverter, the
NOR3 (RESET R_F R_T R_T R_F RESET, mirrored about the L_E wall, with the pfets in series
from VPWR in the order RESET, R_F, R_T), the true-rail C-element mirrored so that its
output faces the NOR3, and the false-rail C-element. The R_E columns share one poly bar
over the pfet strip, and R_F crosses the true-rail C-element on a met1 line above the low
track, so the L_E and R_T pins sit on low-track pads out from their walls.

ovt_wchb_ref has 32 gate columns. Its reset inverter is two fingers (RESET_B RESET_B)
and its C-elements are ovt_celem2's twelve columns, drawn by the same procedures in
``paint.tcl``.

ovt_wchb_lowvar has 27. Its holding devices are L = 0.15 um, too short to enclose a poly
contact, and its feedback pairs and reset inverter are one 0.5 um finger each, so it uses
the short C-element of ``paint.tcl``: B A A B, then A Y Y B, then Y_N Y_N, with the regions
below. The two keeper fingers run from n2 to Y_N and back, so no net needs a diffusion
break. Between them Y_N is a bus, not a wall, which leaves the channel free for the
keeper's poly contact on the bar joining its two fingers. That bus reaches the up track
through its pfet side and the Y_N wall of the main stack through a met1 line at the
n-contact height. A sits on the long main-stack column and on the middle of the short
feedback column, which gets a poly pad of its own, and runs between them on the low track.

.. list-table::
   :header-rows: 1

   * - region
     - nfet strip
     - pfet strip
     - routed by
   * - 0, 4, 8, 10
     - VGND
     - VPWR
     - li1 straight to the rail
   * - 1, 3
     - n1
     - p1
     - li1 bar between the strip and the rail
   * - 5, 7
     - n2
     - p2
     - li1 bar between the strip and the rail
   * - 2
     - Y_N
     - Y_N
     - li1 wall across the channel
   * - 6
     - Y_N
     - Y_N
     - bus: met1 to the wall of region 2 on the nfet side, li1 down to the up track on the
       pfet side
   * - 9
     - Y
     - Y
     - li1 wall across the channel

The one-finger reset inverter leaves RESET at the end of the strip, and a wall there would
come within 0.05 um of RESET_B's contact. So RESET is a bus on both sides, joined by a
strip of li1 beside the diffusion, one li1 space clear of the contact's pad, and it reaches
the NOR3's RESET contact on the up track.

.. list-table::
   :header-rows: 1

   * - sizing
     - nfet, pfet
     - L signal path, holding devices, reset inverter (um)
     - width
     - area (um2)
   * - ovt_wchb_ref
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.5, 0.5, 0.5
     - 57 sites
     - 71.32
   * - ovt_wchb_lowvar
     - nfet_01v8, pfet_01v8_hvt
     - 0.93, 0.15, 0.15
     - 58 sites
     - 72.57

The signal path is the C-elements' main stacks and output inverters and the NOR3, each
W = 1.0 um as two fingers. The holding devices are the output keepers (two fingers) and
the feedback pairs (one finger each). ``cells/ovt_wchb_lowvar.cdl`` gives the reason for
each group. Areas are signoff's ``area_um2`` figures from ``signoff run
signoff/ovtempo.toml --only drc,lvs,lef,original,pex``.

ovt_wchb_lowvar fits one row between the macro's taps. By the layout's own column rule (L
plus 0.28 um a column, 0.56 um at each side) its 27 columns take 18 x 0.93 + 9 x 0.15 +
26 x 0.28 + 1.12 = 26.49 um, and 58 sites are 26.68 um, so the strip is centred with
0.655 um on each side. At L = 0.94 um it would still fit by that rule (26.67 um), but the
lowvar rule asks for 0.93 and the drawn cell passes DRC and LVS with it, so we drew 0.93.
Its middle lies 13.3 um from either side, inside the 15 um that Magic's LU.2 and LU.3 allow
from a tap, and the macro places its pipeline between taps 27.6 um apart.


Sizing
~~~~~~

The lowvar sizing was picked with a ring of eight ovt_wchb stages holding two tokens, a
"1" and a "0" four stages apart, set by ``.ic`` and checked to circulate (every stage's
R_T and R_F both swing and are never high together). Every stage output carries 2 fF,
at 1.8 V and 85 C. The period is the handshake cycle of one stage, between falling edges
of its L_E, and the energy is per stage and cycle. The probe is
``study/sizing/wchb_ring.py`` (its README has the details). Corner spread is (max - min)
/ tt over tt, ss, ff, sf and fs, and mismatch is sigma/mean over 12 seeds of tt_mm, each
set with ``setseed`` before the circuit is sourced. Each candidate is its CDL with only
the lengths, widths and flavours changed.

.. list-table::
   :header-rows: 1

   * - netlist
     - sizing
     - tt period (ns)
     - corner spread (%)
     - sigma/mean (%)
     - energy at tt (fJ)
   * - schematic
     - ref (lvt, L 0.5)
     - 5.10
     - 26.9
     - 0.42
     - 269
   * - schematic
     - lowvar of 76 sites (L 1.0, holding devices 0.5)
     - 30.27
     - 21.0
     - 0.28
     - 330
   * - schematic
     - lowvar of 58 sites (L 0.93, holding devices 0.15), ``cells/ovt_wchb_lowvar.cdl``
     - 21.32
     - 19.8
     - 0.30
     - 251
   * - schematic
     - L 0.85, holding devices 0.5 in one finger
     - 19.75
     - 21.7
     - 0.34
     - 253
   * - schematic, nf = 2 with diffusion areas
     - ref
     - 5.01
     - 36.7
     - 0.43
     - 270
   * - schematic, nf = 2 with diffusion areas
     - lowvar of 58 sites
     - 20.53
     - 25.7
     - 0.29
     - 264
   * - extracted
     - ref
     - 6.04
     - 39.7
     - 0.52
     - 327
   * - extracted
     - lowvar of 76 sites (commit 225a7a6's layout)
     - 34.11
     - 29.1
     - 0.29
     - 412
   * - extracted
     - lowvar of 58 sites
     - 24.55
     - 28.1
     - 0.34
     - 318

The schematic rows come from ``python3 study/sizing/wchb_ring.py 1 2 3 4
cells/ovt_wchb_lowvar.cdl`` (2026-12-21, 67 minutes at three runs at a time), in which the
58-site candidate and the CDL gave the same figures in every run. The two nf = 2 rows are
side runs of the same script on copies of the ref and 58-site netlists written for them
(each two-finger device as ``w=1.0 nf=2`` with the drain and source areas of two fingers,
each single finger with its own), which are not kept in the repository. The extracted rows
come from ``python3 study/sizing/wchb_ring.py build/extracted/ovt_wchb_lowvar.spice
build/extracted/ovt_wchb_ref.spice`` on this change's extraction (46 minutes) and from
the same command on the extraction of commit 225a7a6's layout (50 minutes). Each period
is within 0.06 % of a run at a fifth of the 20 ps step (``--step-check tt ff ss`` on ref
and the 76-site sizing). ``tests/test_wchb_ring.py`` holds the probe's figures against a
hand calculation on ideal waveforms.

The 58-site sizing spreads less than the 76-site one it replaces, 19.8 against 21.0 % on
the schematic and 28.1 against 29.1 % on the extraction, at 72 % of its period and 77 % of
its energy on the extraction. Its mismatch reads 0.34 against 0.29 %, a ratio of 1.17,
close to the 1.16 of the lowvar rule's paired seeds, and 12 seeds know a sigma only to
about 20 %. Against ref the 58-site extraction spreads 11.6 points less and varies 35 %
less, at four times ref's period and about the same energy.

Our CDLs give a two-finger device one instance of w = 1.0 um and no drain or source
areas, so the schematic rings see neither the larger corner shift of 0.5 um fingers nor
any junction capacitance, and their spread is 6 (58 sites) to 10 (ref) points low. Written
as two fingers with their diffusion areas, the schematic gives 36.7 % (ref) and 25.7 %
(58 sites), the figures of the lowvar rule, and the extraction adds 3.0 and 2.4 points to
those, about the 2 points that the rule expects. So the figures to judge are the extracted
ones, and the CDL-style rows only rank the candidates, which they do in the same order.

Outputs in the macro
~~~~~~~~~~~~~~~~~~~~

The lowvar outputs are much weaker than ref's, and the Liberty limits will have to cover
what they really drive. The table gives, for each output, the stage of the macro's
pipeline whose net carries the most capacitance at ss and the slowest transition table of
that output at that load, from ``python3 char/macro_loads.py --cell <cell> --liberty
lib/ovtempo__ss_085C_1v80.lib`` on this change's macro extraction and Liberty. The load is
every extracted capacitor on the net, coupling ones counted as to ground, plus the input
capacitance of the pins it drives (our ss Liberty, and the kit's tt_025C_1v80 Liberty for
the kit buffers at the pipeline's end). Every transition is within 0.01 ns at an input
slew of 0.0531 ns and of 1.5 ns, because each output is driven from an inner node.

.. list-table::
   :header-rows: 1

   * - cell, output
     - net
     - wire + pins (fF)
     - slowest transition at ss (ns)
     - table
   * - ovt_wchb_lowvar, L_E
     - wpipe_lowvar_e2
     - 12.39 + 28.84 = 41.24
     - 8.35
     - rise from RESET_B
   * - ovt_wchb_lowvar, R_T
     - wpipe_lowvar_t0
     - 8.96 + 14.44 = 23.40
     - 2.38
     - rise from L_T when R_E
   * - ovt_wchb_lowvar, R_F
     - wpipe_lowvar_f0
     - 9.90 + 14.34 = 24.24
     - 2.57
     - rise from L_F when R_E
   * - ovt_wchb_ref, L_E
     - wpipe_ref_e2
     - 17.12 + 30.88 = 47.99
     - 2.53
     - rise from RESET_B
   * - ovt_wchb_ref, R_T
     - wpipe_ref_t1
     - 15.01 + 15.16 = 30.18
     - 0.74
     - rise from L_T when R_E
   * - ovt_wchb_ref, R_F
     - wpipe_ref_f1
     - 16.95 + 15.06 = 32.01
     - 0.81
     - rise from L_F when R_E

L_E rises through three hvt pfets in series, each L = 0.93 um, and its edge at 41 fF is
5.6 times the kit inv_1 grid's 1.5 ns. ``tests/test_macro_loads.py`` holds the L_E figure
against a plain ngspice deck of the extracted cell released from reset at that load (8.354
ns from the table against 8.356 ns simulated).
