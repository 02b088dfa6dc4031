* ovt_celem2ib_r_ref: Muller C-element Y = C(A, !B_N), Y = 0 while RESET_B = 0,
* reference sizing
*
* The core is ovt_celem2_ref with B taken from an inverter on B_N. Both pull-down
* branches of Y_N return through one foot device on RESET_B, and a pfet on RESET_B pulls
* Y_N high, so reset drives Y_N to VPWR whatever it held at power-up and nothing fights
* it. Every device is sky130_fd_pr__*_01v8_lvt at W = 1.0 um, L = 0.5 um, drawn as two
* 0.5 um fingers.
*
* Sizes are in um (scale 1e-6).

.subckt ovt_celem2ib_r_ref A B_N RESET_B VGND VNB VPB VPWR Y

* B from B_N
XMNBI B B_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMPBI B B_N VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* series pull-down and pull-up
XMNB n1 B foot VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMNA Y_N A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMPB p1 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMPA Y_N A p1 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* feedback through Y and the parallel pairs
XMNY Y_N Y n2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMNFA n2 A foot VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMNFB n2 B foot VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMPY Y_N Y p2 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMPFA p2 A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMPFB p2 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* reset
XMNR foot RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMPR Y_N RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* output inverter
XMNI Y Y_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMPI Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

.ends
