Rings bench
===========

The rings bench simulates every ring and kit chain of the routed macro ``ovtempo_rings``
as it was drawn. ``make block`` places and routes the macro, merges its GDS and extracts it
flat with Magic, with every coupling capacitor kept (``cthresh 0``) and no resistance, into
``build/block/ovtempo_rings.spice``. The bench cuts one circuit for each ring out of that
netlist and runs them at each corner. It is the command bench ``rings`` of
``signoff/ovtempo.toml``, and ``make rings`` runs the same script at tt outside signoff.

The rings
---------

.. list-table::
   :header-rows: 1
   :widths: 14 40 22 24

   * - ring
     - instances
     - pins
     - start
   * - str_ref, str_lowvar
     - six ovt_celem2ib_r of the sizing. Junctions 0, 2 and 4 (stage 0 to 1, 2 to 3, 4 to
       5) carry a kit inv_1 on the forward wire and one on the acknowledge wire. Stage 0
       drives a kit inv_2 and a kit buf_2
     - ``str_<sizing>_reset_b``, ``str_<sizing>_out``
     - RESET_B low until 1 ns, released in 50 ps
   * - kit_ring
     - sky130_fd_sc_hd__nand2_1 and six inv_1, then a kit inv_2 and buf_2
     - ``kit_ring_en``, ``kit_ring_out``
     - EN low until 1 ns, raised in 50 ps
   * - kit_dlygate
     - one sky130_fd_sc_hd__dlygate4sd3_1
     - ``kit_dlygate_in``, ``kit_dlygate_out``
     - input rises at 1 ns and falls at 6 ns, 50 ps ramps
   * - kit_chain
     - six sky130_fd_sc_hd__inv_1 in a chain
     - ``kit_chain_in``, ``kit_chain_out``
     - as kit_dlygate

Instance names begin with the ring's name (``str_ref_stage0``, ``kit_ring_inv3``), which is
how the bench finds a ring's instances in ``block/ovtempo_rings.v``. The kit inverters at
the STR junctions stand in for ovt_inv_x1, and the inv_2 at every output for ovt_inv_x2,
until those cells are drawn. No net is shared between rings, and none needs a tie cell.

Names in the extraction
-----------------------

KLayout's DEF reader keeps each instance name as GDS property 61 (``instance_property_name
= 61`` in ``block/merge_gds.py``), which Magic reads as the instance name, so an inner node
comes out as ``str_ref_stage0/Y_N``. The merge also puts a top-cell label with the DEF net
name on the longest routed wire of every signal net that has no pin label, so every net of
the Verilog keeps its own name (``str_ref_y3``) instead of one of the pin names on it.

The cut
-------

A cut starts from every signal net of the ring's instances and follows device terminals
(drain, gate and source) only, never a supply, a body or a capacitor. A capacitor between
two nets of the cut, or between a cut net and VPWR or VGND, is kept. A coupling capacitor
from a cut net to any other net becomes a capacitor to VGND, and the bench prints the number
moved and their sum. The bench fails the ring, and the run, when

- a signal net of the ring's Verilog is not found by name,
- the cut reaches a net of another ring or an inner node of another instance,
- a body terminal sits on a net that is neither a supply nor part of the cut,
- the cut's device count differs from the sum over the ring's instances, taken from the
  kit's SPICE for kit cells and from the cells netlist that signoff passes
  (``$SIGNOFF_NETLIST``, the extracted ovt_celem2ib_r) for ours.

The cut is written as a subcircuit whose ports are the ring's pins, VPWR and VGND. The
ring circuits do not instantiate the subcircuits of ``$SIGNOFF_NETLIST``. They include it,
as signoff asks of a command bench, and the bench reads it for the device counts.

The cuts, the same at every corner, from the rings bench's log of ``signoff run
signoff/ovtempo.toml`` in CI on commit f61410e:

.. list-table::
   :header-rows: 1

   * - ring
     - devices
     - capacitors kept
     - moved to VGND
     - sum moved (fF)
   * - str_ref
     - 214
     - 508
     - 484
     - 8.823
   * - str_lowvar
     - 214
     - 614
     - 109
     - 2.098
   * - kit_ring
     - 26
     - 80
     - 149
     - 1.038
   * - kit_dlygate
     - 8
     - 21
     - 72
     - 0.189
   * - kit_chain
     - 12
     - 36
     - 131
     - 1.287

The run
-------

One ngspice session for each corner, on one thread, sources the rings one after another
and runs a transient for each. Each circuit includes ``$SIGNOFF_HEADER``. For ``make rings``
the script writes its own header with the kit's model section spelled out line by line,
because ngspice's ``.lib`` reading took 9, 20 and then 34 s for three circuits in one
session, against 0.3 s each for the spelled-out section.

.. list-table::
   :header-rows: 1

   * - ring
     - stop time (ns)
     - maximum step (ps)
   * - str_ref
     - 80
     - 20
   * - str_lowvar
     - 320
     - 20
   * - kit_ring
     - 30
     - 10
   * - kit_dlygate, kit_chain
     - 12
     - 20

A ring whose run holds fewer than eight periods after its first rising output edge fails
the run, so a stop time that has become too short for a slower corner is seen at once.

The figures are read from the sampled waveforms:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - figure
     - definition
   * - ``<ring>_period_ns``
     - mean of the last three periods of the output pin, rising through VDD/2
   * - ``<ring>_energy_fj``
     - charge from the ring's own supply over those three periods, times VDD, divided by
       three. It includes the output inverter and buffer
   * - ``<ring>_cycles``
     - full-swing cycles at the output pin in the second half of the run: the fewer of
       the rises from below 10 % to above 90 % of VDD and the falls back
   * - ``str_<sizing>_tokens``
     - at the last time point, the junctions i where Y_i xor Y_i+1 xor inv_i is 1, with
       each Y read against VDD/2 and inv_i = 1 at junctions 0, 2 and 4. Reset leaves 3,
       and every firing keeps 3
   * - ``kit_dlygate_delay_ns``, ``kit_chain_delay_ns``
     - mean of the rise and fall delays from input to output, both at VDD/2

Results
-------

From ``signoff run signoff/ovtempo.toml`` in CI on commit f61410e, 85 C, 1.8 V:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - str_ref period (ns)
     - 4.490
     - 5.500
   * - str_ref energy per cycle (fJ)
     - 1911
     - 1845
   * - str_lowvar period (ns)
     - 20.18
     - 23.50
   * - str_lowvar energy per cycle (fJ)
     - 2280
     - 2236
   * - kit_ring period (ns)
     - 0.791
     - 0.966
   * - kit_ring energy per cycle (fJ)
     - 198.5
     - 197.6
   * - kit_dlygate delay (ns)
     - 0.583
     - 0.437
   * - kit_chain delay (ns)
     - 0.274
     - 0.332
   * - STR tokens (both sizings)
     - 3
     - 3
   * - cycles in the second half: str_ref, str_lowvar, kit_ring
     - 9, 8, 18
     - 7, 7, 15

The STRs are slow and costly next to the kit ring. Each ovt_celem2ib_r stage takes 0.5 to
0.75 ns from an input to Y (Characterisation, section Reset pin), and each holds 32 devices
of W = 0.5 um and L = 0.5 um or longer, so an STR switches far more gate and diffusion
capacitance per cycle than the kit ring. In the same runs the supply current of str_ref is
0.24 mA at tt while it runs and 0.05 uA while reset holds it. The lowvar STR, with
L = 1.0 um stacks, is 4.5 times slower than the ref one at tt and 4.3 times at ss, so its
period moves by 16.4 % from tt to ss against 22.5 % for ref and 22.1 % for the kit ring.

dlygate4sd3_1 is faster at ss than at tt at 85 C. A schematic run of the kit's own netlist
with 2 fF on the output gives the same order (rise 0.391 ns at tt, 0.271 ns at ss), so it
comes from the kit's models of its W = 0.42 um, L = 0.5 um inner devices, not from our cut.

Checks of the figures
---------------------

Step
~~~~

At 20 ps the kit ring's period read 0.7960 ns against 0.7897 ns at 2 ps (0.80 % long), at
10 ps 0.7914 ns (0.21 %) and at 5 ps 0.7901 ns, so the kit ring runs at 10 ps. str_ref at
20 ps is within 0.03 % of its 2 ps run (4.4899 and 4.4886 ns). These figures come from
``python3 benches/rings/rings.py --corner tt --step-ps N`` on commit f61410e. The test
``tests/test_rings_bench.py::test_kit_ring_period_at_its_step_within_half_a_percent_of_2ps``
holds the kit ring to 0.5 %.

Second calculations
~~~~~~~~~~~~~~~~~~~

- Period against the kit's Liberty. The kit ring runs at tt and 25 C, and
  ``benches/rings/liberty_ring.py`` adds up the rise and fall delays of its seven stages
  from sky130_fd_sc_hd__tt_025C_1v80.lib, with each net's load taken as the Liberty pin
  capacitance of what it drives plus all the capacitance on the net in the cut, and the
  slews iterated around the ring. On the cut and the run of this test in CI on commit
  f61410e it predicts 0.717 ns, and the simulation gives 0.798 ns, 11 % longer. The test holds the two within 20 %, which a factor of 2 either way fails.
- Period, energy and delay against ngspice's own measures, in a second run of the same
  circuit: one steady period by ``trig``/``targ``, three periods between the 10th and
  13th rising edge, the supply charge over them by ``integ``, and the chain's rise and
  fall delays. The bench's figures must agree within 0.5 % (period, delay) and 2 %
  (energy).
- Tokens and cycles against waveforms and levels written for the tests in
  ``tests/test_rings_measure.py``, including a trapezoid wave of exactly three cycles in
  the second half (passes the row) and one of two (fails it).

Known misses
------------

The token rule takes each junction's inversion from the design. An STR drawn without its
junction inverters (``tests/cases/rings/str_ref_no_junctions.spice``) stops at once and
shows 0 cycles, which fails ``rings_str_ref_cycles``, but it still reads 3 tokens after
reset. The tokens row alone would not catch it, so the case is a strict expected failure
in ``tests/test_rings_bench.py`` and a row of ``signoff/pending``.
