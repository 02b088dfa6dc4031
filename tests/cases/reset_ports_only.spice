* port line of ovt_celem2ib_r_ref only, for runs on the fake ngspice
.subckt ovt_celem2ib_r_ref A B_N RESET_B VGND VNB VPB VPWR Y
.ends ovt_celem2ib_r_ref
