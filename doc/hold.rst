Hold bench
==========

A C-element keeps its output only through its keeper while the inputs disagree, so the
hold bench disturbs the inner node in exactly that state and checks that the output stays
put. Each case starts with A and B agreeing, which sets Y through the operating point,
then moves one input so that they disagree and pushes a 5 uA, 5 ns current pulse into
``Y_N`` toward the other rail. The figure is the output 2 ns after the pulse, as a share
of the rail that Y holds. The rows ``celem2_ref_hold`` and ``celem2_lowvar_hold`` ask for
at least 0.9 in the worst of the four cases, at tt and ss (1.8 V, 85 C).

ovt_wchb is built from two such C-elements, R_T = C(L_T, R_E) and R_F = C(L_F, R_E), so
the bench gives its true rail the same four cases, with L_T as A, R_E as B, R_T as Y and
the pulse into ``R_T_N``. The rows ``wchb_ref_hold`` and ``wchb_lowvar_hold`` ask for the
same 0.9.

Cases
-----

The deck ``benches/hold.sp`` places one instance of each cell for each case, sixteen in
all, in one transient run. The input moves at 1 ns with a 100 ps ramp. The pulse starts
at 5 ns with 10 ps edges and stays at 5 uA for 5 ns, so it carries 25 fC and ends at
10.02 ns, and the output is read at 12.02 ns.

.. list-table::
   :header-rows: 1

   * - case
     - A, B at start
     - A, B after 1 ns
     - Y held
     - pulse
     - figure
   * - ``y1_a1b0``
     - 1, 1
     - 1, 0 (B falls)
     - 1
     - into ``Y_N``
     - v(Y) / VDD
   * - ``y1_a0b1``
     - 1, 1
     - 0, 1 (A falls)
     - 1
     - into ``Y_N``
     - v(Y) / VDD
   * - ``y0_a1b0``
     - 0, 0
     - 1, 0 (A rises)
     - 0
     - out of ``Y_N``
     - (VDD - v(Y)) / VDD
   * - ``y0_a0b1``
     - 0, 0
     - 0, 1 (B rises)
     - 0
     - out of ``Y_N``
     - (VDD - v(Y)) / VDD

The ovt_wchb cases keep these names and levels, read for the true rail:

.. list-table::
   :header-rows: 1

   * - C-element pin
     - ovt_wchb pin
     - level
   * - A
     - L_T
     - as A in the table above
   * - B
     - R_E
     - as B in the table above
   * - Y
     - R_T
     - held, and measured
   * - ``Y_N``
     - ``R_T_N``
     - pulsed
   * -
     - L_F
     - 0
   * -
     - RESET_B
     - 1

With L_F low no token comes on the false rail, and with RESET_B high the cell runs as it
does after reset. The false rail's C-element then keeps R_F at 0 in every case. In the
``y1`` cases R_E is high at the operating point, so that C-element's inputs disagree from
the start and either value of R_F is a solution. Left alone, ngspice set R_F high in
ovt_wchb_lowvar at tt and ss (R_T and R_F both high is no legal code), so the deck starts
R_F at 0 with ``.ic`` in those four instances. A copy of the tt run with extra measures
read R_F within 25 uV of 0 at 12.02 ns, and ``R_T_N`` moved by 25 mV in ``y1_a0b1`` and by
69 mV in ``y0_a1b0`` of ovt_wchb_ref during the pulse.

The deck prints one figure for each cell and case, named ``<cell>_<sizing>_<case>`` (for
example ``celem2_lowvar_y0_a0b1`` or ``wchb_ref_y1_a1b0``). The post script
``benches/hold_post.py`` reads them from the ngspice log and prints ``celem2_ref_held``,
``celem2_lowvar_held``, ``wchb_ref_held`` and ``wchb_lowvar_held``, the least of each
cell's four. It prints nothing and exits with 1 when a case is missing, printed
twice, failed (ngspice's "failed" or "Error" on a measure) or not of the form
``name = number``. The least value is printed as ngspice gave it, because rounding could
carry a figure such as 0.8999999 over the 0.9 bar.

Running it
----------

``signoff sim signoff/ovtempo.toml hold --corner tt`` writes the run folder
``build/signoff/ovtempo.sim.hold/spec/hold/tt/``, with ``run.sp`` (the kit's model files
for the corner, ``.temp``, ``.param vdd`` and then the deck) and ``cells.spice``
(the extracted netlists, or the CDLs with ``--schematic``). It runs ``ngspice -b run.sp``
there into ``run.log``, then starts the post script from the project's root with
``SIGNOFF_DIR`` set to the run folder, and the script reads ``$SIGNOFF_DIR/run.log``. The
script's own output goes to ``post.log``, and a non-zero exit leaves every row
unmeasured. ``signoff run signoff/ovtempo.toml --only spec,faults`` judged the same
figures as ``signoff sim``.

signoff supplies only the cells of its library list, so every cell that the deck places
must be in that list, or ngspice stops on ``unknown subckt`` and every row goes
unmeasured.

``make hold`` runs the same deck at tt without signoff, through ``benches/hold_run.py``,
on the extracted netlists in ``build/extracted/``. The runner puts the deck's title line first, then ``.option scale=1e-6``, the
kit's ``sky130.lib.spice`` section for the corner, the corner's temperature and supply
from the locked limits file, and the netlists. It copies the kit's ``spinit`` into the
run folder as ``.spiceinit`` and adds ``num_threads=1``. Any ngspice error line fails the run, and the figures go through the
same code as the post script. The runner takes CDLs as well, which is how the test runs
the schematics. Note that loading the models through ``.lib`` takes about 7 s more than
signoff's separate includes, so a standalone run of the sixteen instances takes about
16 s.

Results
-------

Both ovt_celem2 cells hold by a wide margin on their extracted netlists, and no case
moves the output by as much as 0.1 % of the rail. The table gives the ngspice figures
from ``signoff sim signoff/ovtempo.toml hold --corner tt`` and
``--corner ss``, on the extracted netlists of the layouts in the commit that added this
bench.

.. list-table::
   :header-rows: 1

   * - case
     - ovt_celem2_ref, tt
     - ovt_celem2_ref, ss
     - ovt_celem2_lowvar, tt
     - ovt_celem2_lowvar, ss
   * - ``y1_a1b0``
     - 0.9999999
     - 1.0000000
     - 0.9999843
     - 0.9999585
   * - ``y1_a0b1``
     - 0.9999999
     - 0.9999999
     - 0.9999911
     - 0.9999768
   * - ``y0_a1b0``
     - 0.9999915
     - 0.9999989
     - 0.9999325
     - 0.9998571
   * - ``y0_a0b1``
     - 0.9999907
     - 0.9999951
     - 0.9997848
     - 0.9996365
   * - held (worst)
     - 0.9999907
     - 0.9999951
     - 0.9997848
     - 0.9996365

At schematic level (``--schematic``) the worst cases are 0.9999874 (ref) and 0.9998272
(lowvar) at tt, and 0.9999974 and 0.9997444 at ss.

The ovt_wchb figures below are from the extracted netlists. We ran
``python3 benches/hold_run.py --corner tt`` (and ``--corner ss``) on 2026-12-21 on
``build/extracted/`` of the change that redrew ovt_wchb_lowvar at 58 sites, with both
ovt_celem2 and both ovt_wchb netlists. The ref figures are those of the first layout
(commit 75796d8) to the last digit. The true rail holds about as well as the bare
C-element: the worst cases are within 1e-6 of ovt_celem2_ref's for the ref sizing, and
within 3e-5 of the rail for the lowvar sizing, whose keepers and feedback pairs are now
L = 0.15 um. The short keepers hold better than the L = 0.5 um ones of the 76-site sizing,
which read 0.9997515 at tt and 0.9995872 at ss. On the schematics the worst cases are
0.9999873 and 0.9999973 (ref) and 0.9999891 and 0.9999743 (lowvar) at tt and ss, with the
CDLs in place of the extracted netlists.

.. list-table::
   :header-rows: 1

   * - case
     - ovt_wchb_ref, tt
     - ovt_wchb_ref, ss
     - ovt_wchb_lowvar, tt
     - ovt_wchb_lowvar, ss
   * - ``y1_a1b0``
     - 0.9999999
     - 0.9999999
     - 0.9999851
     - 0.9999661
   * - ``y1_a0b1``
     - 0.9999999
     - 0.9999999
     - 0.9999866
     - 0.9999702
   * - ``y0_a1b0``
     - 0.9999915
     - 0.9999987
     - 0.9999943
     - 0.9999862
   * - ``y0_a0b1``
     - 0.9999905
     - 0.9999943
     - 0.9999752
     - 0.9999391
   * - held (worst)
     - 0.9999905
     - 0.9999943
     - 0.9999752
     - 0.9999391

A copy of ovt_wchb_ref with the true rail's keeper devices ``XMTNY`` and ``XMTPY``
removed read -0.0002 in the worst case when it took the CDL's place in the tt run, so the
pulse does reach ``R_T_N`` and the keeper is what holds it.

The printed listing
-------------------

The printed Celement2 of the reference listing (QDI Buffer - A More complicated example,
section "Buffer chain") leaves its feedback nodes ``d_1``, ``d_3`` and ``s_4`` open (see
ovtempo design notes, section "ovt_celem2"). ``tests/test_hold.py`` runs it through the
same deck in place of ovt_celem2_ref. It renames the ports on a copy (``i[0]`` to A,
``i[1]`` to B, ``o`` to Y, ``p.vdd`` to VPWR, ``p.gnd`` to VGND) and the inner node ``_o``
to ``Y_N``, leaves every device as printed, and adds the printed
``Inv_p_strength_1_n_strength_1_vt_svt`` from the WCHB listing. The test fails unless the
printed listing's worst case is under 0.9 while both of our schematics hold at least 0.9,
at tt and at ss. It also checks that ``y1_a0b1`` holds and that ``y1_a1b0`` and
``y0_a1b0`` flip.

The figures below are from ``python3 benches/hold_run.py --corner tt`` (and ``ss``) on the
renamed copy that the test's ``printed_as_ref`` writes, with
``cells/ovt_celem2_lowvar.cdl`` beside it.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - ss
     - what happens
   * - ``y1_a1b0``
     - 0.0018
     - 0.0003
     - flips. The only keeper path runs through the device on B (``t255_0``), which is off
   * - ``y1_a0b1``
     - 0.9999999
     - 0.9999999
     - holds. ``Y_N`` is kept low through ``t255_0`` and the device on B
   * - ``y0_a1b0``
     - 0.0002
     - 0.0001
     - flips. The pull-up keeper ends at the open ``d_3`` and ``s_4``
   * - ``y0_a0b1``
     - 0.909
     - 0.907
     - ``Y_N`` floats but does not flip within 2 ns

In ``y0_a0b1`` the devices on A and B that are on join ``Y_N`` to ``d_0``, ``t228_0``,
``d_2`` and the open ``d_3``, so the 25 fC is spread over more capacitance than in
``y0_a1b0``. An extra measure of ``v(xref_y0_a0b1.Y_N)`` added to a copy of the tt run
read 0.90 V at 12.02 ns, close to the inverter's threshold. The state is no longer held,
even though the output has moved only 9 % of the rail. The printed listing's worst case is
``y0_a1b0``, 0.0002 at tt and 0.0001 at ss.

That case shows a limit of the bench. A cell that floated only with Y = 0, A = 0 and
B = 1 would pass ``celem2_*_hold``. ``tests/test_hold.py`` keeps the case as an expected
failure, and ``signoff/pending`` lists it as ``miss:hold:floating_y0_a0b1``.

Open-feedback fault
-------------------

``tests/faults/open_feedback.patch`` draws and lists ovt_celem2_ref with the printed
feedback pair: nFA runs from VGND to ``d_1``, pFA from ``p2`` to ``d_3`` and pFB from VPWR
to ``s_4``, and none of the three nodes touches anything else. Each open node must be one
diffusion region shared by both fingers, so the patched cell has four strips and is three
sites wider. Layout and schematic agree, so DRC, LVS and abutment pass on the patched copy
(``signoff run signoff/ovtempo.toml --only drc,lvs,abutment`` after ``make views lef``).
signoff's faults check rebuilds the copy with ``make views lef`` and reruns the hold bench
on its extraction. ``celem2_ref_held`` then reads 0.1008 at tt and 0.0686 at ss, so
``celem2_ref_hold`` fails, as it must (``signoff run signoff/ovtempo.toml --only
spec,faults``).
