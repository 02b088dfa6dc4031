* ovt_celem2_ref with an nfet model that no kit has
.subckt ovt_celem2_ref A B VGND VNB VPB VPWR Y
X0 p2 A VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X1 y_n A p1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X2 n1 A y_n VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X3 y_n A n1 VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X4 VPWR y_n Y VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X5 p2 Y y_n VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X6 VGND y_n Y VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X7 VPWR B p1 VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X8 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X9 VGND A n2 VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X10 n2 B VGND VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X11 VPWR A p2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X12 VGND B n1 VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X13 p1 A y_n VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X14 y_n Y n2 VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X15 Y y_n VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X16 n2 A VGND VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X17 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X18 y_n Y p2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X19 n1 B VGND VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X20 Y y_n VGND VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X21 VPWR B p2 VPB sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5
X22 VGND B n2 VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
X23 n2 Y y_n VNB sky130_fd_pr__nfet_nokit w=0.5 l=0.5
.ends ovt_celem2_ref
