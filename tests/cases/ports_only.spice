* port line of ovt_celem2_ref only, for runs on the fake ngspice
.subckt ovt_celem2_ref A B VGND VNB VPB VPWR Y
.ends ovt_celem2_ref
