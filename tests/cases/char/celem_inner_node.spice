* port line of ovt_celem2_ref and one inner node, for runs on the fake ngspice
.subckt ovt_celem2_ref A B VGND VNB VPB VPWR Y
C0 y_n VGND 1e-15
.ends ovt_celem2_ref
