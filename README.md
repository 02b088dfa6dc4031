# ovtempo

ovtempo is a SKY130 library of tunable delay and oscillator stages (C-elements, a WCHB,
current-starved and switched-load inverters) drawn to abut the kit's sky130_fd_sc_hd cells,
with a routed macro of rings and a study of which stage holds its period across corners and
mismatch. The design is described in `doc/`, starting with `doc/design_notes.rst`.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view from source under `build/` (layouts, GDS, LEF, extracted netlists, Liberty and Verilog), the ring macro and the Liberty of the kit-cell check |
| `make test` | builds as `make` does, then runs pytest beside `signoff run signoff/ovtempo.toml` and `signoff run signoff/charcheck.toml`, and prints the three logs in that order; it fails if any fails |
| `make lib` | characterises every cell at tt and ss (85 C, 1.8 V) and refreshes `lib/` and `verilog/` |
| `make block` | places and routes the ring macro, merges its GDS into `build/block/` and extracts it flat with Magic, with coupling capacitance, into `build/block/ovtempo_rings.spice` |
| `make hold` | runs the hold testbench (`benches/hold.sp`) at tt on the extracted C-elements and ovt_wchb cells, outside signoff |
| `make rings` | runs the rings bench (`benches/rings/rings.py`) at tt on the rings cut from the macro's extraction, outside signoff, into `build/rings/tt/` |
| `make charcheck` | characterises four kit cells at the kit's tt_025C_1v80 into `build/charcheck/` |
| `make bench-char` | runs one characterisation session for each of our cells at tt and prints its CPU seconds, transients, time points and peak memory; a benchmark, not a test. `BENCH_CELLS`, `BENCH_CORNERS` and `BENCH_NETLISTS` (a pattern with `{cell}`, such as `cells/{cell}.cdl` for a cell not drawn yet) change what it runs |
| `make compare-lib` | compares the committed Liberty with a fresh build, table by table, and fails on any value that moved more than 0.5 % (1 ps or 0.1 fF for values below those) |

`make lef` copies freshly written LEF into `lef/` for committing, and `make lib` does the
same for Liberty and Verilog. Both are compared with a fresh build by signoff's `rebuilt`
check. Only a last line of
`SIGNOFF PASS` from `signoff run` means the library is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which also names every cell, bench,
ring and fault not built yet.

The merged macro GDS keeps the DEF name of every instance as GDS property 61, which Magic
reads as the instance name. Every routed signal net carries one text label with its DEF
name, on one of its wires or, for a net with a pin, on the pin. Nodes in the extracted
netlist are therefore named as in the Verilog, for example `str_ref_y0` and
`str_ref_stage0/Y_N`.

## Tools

The build expects these on `PATH`, with the sky130A PDK in `$PDK_ROOT` (default `/opt/pdk`):

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, routed-block and model checks |
| Magic | layout generation, GDS and LEF, and the macro's flat extraction |
| OpenROAD | placement and routing of the ring macro |
| KLayout (Python module in `$PYTHON_EXE`) | merging the macro's GDS |
| ngspice | characterisation and testbenches |
| Icarus Verilog (`iverilog`, `vvp`) | gate-level tests of the Verilog models beside the kit's |
| `patch` | applies the deliberate test bugs in `tests/cases/` to copies |
| Python 3 with pytest and numpy | own checks and their tests |

signoff also calls Yosys and OpenSTA to read the Liberty. The model tests call Yosys to check
the macro's ports against the black boxes.

`.ci/run` installs what it needs and runs `make test` on a clean clone.

## Using the Liberty and Verilog

| view | files | notes |
|---|---|---|
| LEF | `lef/<cell>.lef` | written by Magic |
| Liberty | `lib/ovtempo__tt_085C_1v80.lib`, `lib/ovtempo__ss_085C_1v80.lib` | every cell; the C-elements and ovt_wchb are `statetable` cells |
| Verilog model | `verilog/<cell>.v` | a state-holding UDP and a `specify` block with delays from one table point; power pins are ports under `USE_POWER_PINS`, as in the kit's models |
| powered black boxes | `verilog/blackbox/ovtempo__blackbox_pp.v` | every cell with its power pins, for Yosys beside the kit's `sky130_fd_sc_hd__blackbox_pp.v` |

The Liberty files hold every cell (ovt_celem2, ovt_celem2ib_r and ovt_wchb, each in the ref
and lowvar sizings). The C-elements and ovt_wchb are `statetable` cells, which Yosys reads only as black
boxes, so read them with `read_liberty -lib lib/ovtempo__tt_085C_1v80.lib`. Without `-lib`
Yosys refuses the file. OpenSTA reads it as it is. A Liberty read with `-lib` gives no power
ports, so a powered netlist is checked against the black-box file instead:

    read_verilog $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox_pp.v
    read_verilog verilog/blackbox/ovtempo__blackbox_pp.v
    read_verilog block/ovtempo_rings.v
    hierarchy -check -top ovtempo_rings

The Verilog models simulate in Icarus beside the kit's, powered or not:

    iverilog -g2012 -gspecify -DFUNCTIONAL -DUSE_POWER_PINS -DUNIT_DELAY=#1 \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v \
        verilog/*.v block/ovtempo_rings.v your_testbench.v

With `USE_POWER_PINS` an output is x unless VPWR is 1 and VGND is 0, as in the kit's
models. An x on one input of a C-element holds its output wherever the other input agrees
with the held value, and RESET_B clears the node from x too.

Every `specify` delay is the tt table value at input slew 0.0531 ns and load 3.57 fF, so a
gate-level run gives the order of events, not the period. In Icarus, with the kit's cells at
zero delay, the STRs of the macro run at 2.358 ns (str_ref) and 11.982 ns (str_lowvar),
which is 0.525 and 0.594 of the periods of the extracted macro in ngspice at tt (4.490 and
20.18 ns, Rings bench, section Results). The Icarus figures come from
`tests/test_verilog_models.py::test_str_from_x_through_reset` (Icarus 13.0, commit
91b4a1f, recorded in `tests/cases/verilog/str_run.out`). Each stage there fires from A, once
under each level of B_N, so the period is twice the sum of those two A arcs, and
`test_str_period_is_twice_the_two_data_arcs` holds it to that.

An edge of ovt_wchb that switches two outputs (an L_T rise gives R_T and L_E) carries its
whole internal energy in the power tables of both, so adding the internal power of every
output that toggles counts that edge twice.

ovt_wchb's RESET_B reaches only its NOR, so a reset from x pulls L_E low and leaves R_T
and R_F at x. They clear once L_T, L_F and R_E are low, as in a pipeline under reset, where
every L_E is low and the sender holds its rails low.

ovt_celem2 has no reset, so a Muller pipeline of it that starts at x stays x in simulation.
A copy of the STR testbench that printed the macro's ref Muller pipeline, with its request
and acknowledge inputs held low, showed x on all four stages 500 ns after release.

How the tables are made is described in `doc/characterisation.rst`.
