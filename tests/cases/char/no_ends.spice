* a subcircuit that is never closed
.subckt ovt_celem2_ref A B VGND VNB VPB VPWR Y
C0 y_n VGND 1e-15
