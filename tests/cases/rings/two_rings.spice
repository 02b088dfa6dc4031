* hand-written case: two kit inverter loops with one coupling capacitor between them
X0 aa_n1 aa_n0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 aa_n1 aa_n0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 aa_n0 aa_n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 aa_n0 aa_n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 bb_n1 bb_n0 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 bb_n1 bb_n0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X6 bb_n0 bb_n1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 bb_n0 bb_n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 aa_n0 VGND 1.5f
C1 aa_n1 VPWR 0.25f
C2 aa_n0 aa_n1 0.125f
C3 aa_n0 bb_n1 0.0625f
C4 bb_n0 bb_n1 0.5f
C5 bb_n0 VGND 2f $ **FLOATING
