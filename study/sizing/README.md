# ovt_celem2 lowvar sizing

We pick the lowvar sizing of ovt_celem2 from the period spread of a ring. The ring has five
ovt_celem2 stages with A and B tied, so each stage is a non-inverting buffer through the main
stack, the feedback branch and the output inverter. It is closed by one inverter built from
the same devices and lengths as the C-element's own output inverter (`ring_inv` in
`celem2.spice`), and one edge is started at the first stage with `.ic`. The bench is at
schematic level with no layout parasitics. Every device is two 0.5 um fingers
(`w=1.0 nf=2`) with the drain and source areas of a two-finger device, and only L and the
device flavour change between candidates (`devices.lib` holds one section per flavour).
We simulate at 1.8 V and 85 C with the PDK's combined models at tt, ss, ff, sf and fs. The
period is taken on the last C-element output as the mean of three periods after two periods
of start-up (rising edges 3 to 6 at 0.9 V), with a 5 ps maximum step. Candidate 6, the
fastest ring, moved by less than 0.05 % at every corner and seed when rerun with a 1 ps step
(`--only 6 --tmax 1e-12`).

Mismatch uses the `tt_mm` section of `sky130.lib.spice`, which is tt with `MC_MM_SWITCH=1`.
This gives every device instance its own Gaussian threshold shift scaled by 1/sqrt(W L).
The seed is set in each deck with `.option seed=N` for N = 1 to 8, and sigma/mean is the
sample standard deviation (8 samples) over the mean. Every candidate also reruns seed 1,
and in every case the rerun gave the identical period while the eight seeds gave different
ones, so mismatch is switched on. With 8 samples a sigma is only known to about 30 %, so
the mismatch column separates hvt from the rest and little else. The corner spread is
(max - min) / tt over the five corners, and the area is the sum of W * L over the cell's 12
devices.

The table comes from `python3 study/sizing/run.py` in the repository root, which now runs
all nine candidates (126 ngspice jobs, three at a time) and writes the decks, logs and
`table_tmax5ps.md` under `build/sizing/`.

| candidate | flavour | L main / feedback / inverter (um) | tt (ns) | ss (ns) | ff (ns) | sf (ns) | fs (ns) | corner spread (%) | mismatch sigma/mean (%) | sum W*L (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 ref | lvt | 0.5 / 0.5 / 0.5 | 7.492 | 8.942 | 6.481 | 7.931 | 7.375 | 32.8 | 0.22 | 6.00 |
| 2 lvt 0.35 | lvt | 0.35 / 0.35 / 0.35 | 4.202 | 5.017 | 3.603 | 4.346 | 4.222 | 33.7 | 0.22 | 4.20 |
| 3 lvt 1.0/0.5 | lvt | 1.0 / 0.5 / 1.0 | 20.312 | 23.696 | 17.823 | 21.755 | 19.729 | 28.9 | 0.17 | 9.00 |
| 4 svt 0.5 | svt | 0.5 / 0.5 / 0.5 | 12.344 | 14.106 | 10.893 | 12.934 | 11.887 | 26.0 | 0.23 | 6.00 |
| 5 hvt 0.5 | hvt | 0.5 / 0.5 / 0.5 | 14.136 | 16.634 | 12.119 | 14.911 | 13.354 | 31.9 | 0.36 | 6.00 |
| 6 hvt 0.15 | hvt | 0.15 / 0.15 / 0.15 | 2.321 | 2.870 | 1.915 | 2.417 | 2.252 | 41.1 | 0.45 | 1.80 |
| 7 svt 1.0 | svt | 1.0 / 1.0 / 1.0 | 42.795 | 48.049 | 38.705 | 44.764 | 41.199 | 21.8 | 0.19 | 12.00 |
| 8 svt 1.0/0.5 | svt | 1.0 / 0.5 / 1.0 | 33.712 | 37.899 | 30.453 | 35.155 | 32.540 | 22.1 | 0.18 | 9.00 |
| 9 hvt 1.0/0.5 | hvt | 1.0 / 0.5 / 1.0 | 39.001 | 44.706 | 34.371 | 40.919 | 37.001 | 26.5 | 0.26 | 9.00 |

The flavours are lvt (nfet_01v8_lvt, pfet_01v8_lvt), svt (nfet_01v8, pfet_01v8) and hvt
(nfet_01v8, pfet_01v8_hvt). In every candidate the nfet and pfet of a group have the same L.
Candidate 8 has the lowest spread for its area, but we take candidate 9 for lowvar. A
standard-Vt pfet must stay 0.36 um from HVTP, so a cell built from candidate 8 can't draw
the kit's HVTP band and leaves a hole in it, as the lvt ref cell does. In a trial layout
of that kind signoff's abutment check found hvtp.1 and hvtp.2 where two such cells met
corner to corner across a VPWR rail. With hvt pfets the cell draws the full band and abuts
like a kit cell. Among the hvt candidates, long main stacks and inverter take the spread
from 31.9 % to 26.5 %, against 32.8 % for ref.

Rows 1 to 8 come from one clean run of `python3 study/sizing/run.py` (22 minutes). Row 9
was added afterwards with `python3 study/sizing/run.py --only 9 --jobs 6` (4 minutes), with
the same script and settings.

# ovt_wchb lowvar sizing

We check the ovt_wchb lowvar sizing on the period spread of a dual-rail ring. The ring has
eight ovt_wchb stages. Stage k takes L_T and L_F from the R_T and R_F of stage k-1 and its
R_E from the L_E of stage k+1, RESET_B is tied high, and every R_T, R_F and L_E carries
2 fF to ground. Two tokens are set with `.ic` on the stage outputs and the inner nodes
R_T_N and R_F_N: a 1 (R_T high) in stage 0 and a 0 (R_F high) in stage 4, with every
other stage empty. The bench is at schematic level, at 1.8 V and 85 C, with the PDK's
combined models and `.option scale=1e-6` because the cell sizes are in um.

The candidates are written from `wchb_cell.spice`, which is the CDL topology with the same
device names and one W and L for each device group, in the style of the CDL (w=1.0 for two
fingers, w=0.5 for one, no nf and no diffusion areas). The ring deck is `wchb_ring.spice`.

| candidate | devices | signal path W/L (um) | keepers W/L (um) | feedback pairs and reset W/L (um) |
|---|---|---|---|---|
| 1 ref | nfet_01v8_lvt, pfet_01v8_lvt | 1.0/0.5 | 1.0/0.5 | 1.0/0.5 |
| 2 landed (76 sites) | nfet_01v8, pfet_01v8_hvt | 1.0/1.0 | 1.0/0.5 | 1.0/0.5 |
| 3 target (58 sites) | nfet_01v8, pfet_01v8_hvt | 1.0/0.93 | 1.0/0.15 | 0.5/0.15 |
| 4 alternative | nfet_01v8, pfet_01v8_hvt | 1.0/0.85 | 0.5/0.5 | 0.5/0.5 |

The signal path is the C-elements' main stacks and output inverters and the NOR3. Candidate
1 is `cells/ovt_wchb_ref.cdl`, candidate 2 is the schematic that landed first with the
76-site layout, and candidate 3 is `cells/ovt_wchb_lowvar.cdl` as it stands now.

## Measurement

The period is the handshake cycle of stage 0, which is the time between successive falling
edges of its L_E at 0.9 V. Successive edges belong to the two tokens in turn, and the
tokens' own round trips differ by up to 0.3 % at tt (the NOR3's pfet stack is the one part
of the cell that is not symmetric in R_T and R_F). We skip three edges of start-up and take half the mean time from
edge k to edge k+2 over eight such spans (edges 4 to 13), so both tokens count equally. A
token's round trip (R_T or R_F rising to rising at stage 0) is about twice that,
and the table gives it at tt for comparison. The energy is VDD times the supply charge over
the same spans, per stage and cycle.

A run gives a figure only if both tokens circulate. From edge 4 to edge 13, R_T and R_F of
every stage must rise from below 10 % to above 90 % of VDD and fall back at least three
times each, and no stage may have R_T and R_F above VDD/2 at the same time anywhere in the
run. A run that fails either test, or stops before edge 13, is shown as failed.

A first tt run of 640 ns sizes the others, which stop at 17.5 tt periods. The run length
doesn't move the figures, because the window is counted in edges. The tt figures of the
640 ns run agree to the last digit with those of a run at 17.5 periods, for ref and for
the landed sizing. The maximum step is 20 ps,
and ngspice steps at that size throughout.

Mismatch uses the `tt_mm` section for seeds 1 to 12. The kit draws its AGAUSS threshold
shifts when the circuit is read, so the control script runs `setseed N` before it sources
the deck (`set rndseed` does not reach those draws). Seed 1 is run twice and must give the
identical period, and the 12 seeds must all differ, or the column reads "mismatch off".
sigma/mean is the sample standard deviation (ddof=1) over the mean. With 12 samples a sigma
is known to about 20 %. The corner spread is (max - min) / tt over the five corners.

## Running it

`python3 study/sizing/wchb_ring.py` runs candidates 1 to 4 from the repository root, three
ngspice processes at a time, each on one thread. It writes the candidate netlists, the
decks, control scripts and logs, `runs.csv` (every run, full precision) and `table.md`
under `build/sizing_wchb/`. The arguments can be candidate numbers or netlist files, so
the CDL or an extraction can be run beside the candidates, for example

    python3 study/sizing/wchb_ring.py 3 cells/ovt_wchb_lowvar.cdl
    python3 study/sizing/wchb_ring.py build/extracted/ovt_wchb_lowvar.spice --out build/sizing_wchb/extracted

A netlist's subcircuit is found by itself when the file holds only one, and `--cell` names
it otherwise. The ports must be in the cell's order and the inner nodes must be called
R_T_N and R_F_N (in either case). `--signal-length 0.92` runs candidate 3 with a shorter
signal path, for a drawn cell that needs it. When two subjects give exactly the same
figures in every run the script says so, which is how we check the template against the
CDL. `--step-check tt ff ss` reruns the given corners at a 5x smaller step and writes
`build/sizing_wchb/step_check/step_check.md` instead of the table.

`tests/test_wchb_ring.py` holds the figures of one run against a hand calculation on
ideal waveforms (a 10 ns handshake cycle, 20 ns round trips, 225 fJ a stage and cycle at
0.1 mA), and the spread and sigma/mean over runs given in both orders. A ring with both
rails of a stage high, a rail that stops, one swing fewer than needed, too few L_E edges,
a repeat that differs, a failed or missing run, and a short raw file each give no figure.

## Results

The table comes from `python3 study/sizing/wchb_ring.py 1 2 3 4 cells/ovt_wchb_lowvar.cdl`,
run on 2026-12-21 (90 ngspice jobs, 67 minutes on a shared machine). Periods are in ns,
the energy is per stage and cycle at tt, and the round trips are those of the 1 and the 0
token at tt.

| candidate | tt | ss | ff | sf | fs | corner spread (%) | sigma/mean (%) | energy (fJ) | round trip 1 / 0 (ns) | sum W*L (um2) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 ref | 5.097 | 5.871 | 4.501 | 5.484 | 4.936 | 26.9 | 0.42 | 268.7 | 10.209 / 10.179 | 16.00 |
| 2 landed | 30.268 | 33.650 | 27.308 | 32.077 | 28.373 | 21.0 | 0.28 | 329.9 | 60.566 / 60.505 | 25.00 |
| 3 target | 21.319 | 23.605 | 19.377 | 22.504 | 20.109 | 19.8 | 0.30 | 251.0 | 42.696 / 42.584 | 18.09 |
| 4 alternative | 19.747 | 22.034 | 17.756 | 20.947 | 18.504 | 21.7 | 0.34 | 252.7 | 39.535 / 39.456 | 18.80 |

`cells/ovt_wchb_lowvar.cdl` gave exactly the figures of candidate 3 in all 18 runs, and its
device lines are the same text as the netlist written for candidate 3. Every run passed the
circulation test. The target has the lowest spread of the four, and against the landed
sizing its period is 30 % shorter and its energy per cycle 24 % lower. Its mismatch is
level with the landed sizing within what 12 seeds can tell.

The step was checked with `python3 study/sizing/wchb_ring.py 1 2 --step-check tt ff ss` on
the fastest and the slowest candidate. At 4 ps the ref period moved by 0.013 to 0.023 % and
the landed period by 0.048 to 0.050 %, and the energy by at most 0.053 %.

Note that these devices are written as the CDL writes them, one w=1.0 instance for two
fingers and no drain or source areas. The kit's corner shift of Vt grows as a device gets
narrower, and junction capacitance moves with the corner too, so the same circuits spread
more when the models see the fingers and their diffusion. We edited copies of the
candidate netlists for a check (in `build/sizing_wchb/variants/`, not kept), and did not
separate the two causes. Written as
`w=1.0 nf=2` with two-finger diffusion areas, as `devices.lib` does for ovt_celem2, ref gave
5.009 ns and 36.7 % and the target 20.532 ns and 25.7 %. Ref as two w=0.5 instances, as the
extraction draws it, gave 4.829 ns and 37.7 %. The figures quoted in the architecture
(5.00 ns and 36.7 %, 20.5 ns and 25.7 %) match the nf=2 form, so that probe most likely
wrote its devices this way. Its spreads put the four candidates in the same order as ours,
but the spread of the drawn cell must be taken from its extraction.
