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
