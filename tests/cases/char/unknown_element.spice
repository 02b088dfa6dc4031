* a subcircuit with an inductor, whose nets the characteriser does not read
.subckt ovt_celem2_ref A B VGND VNB VPB VPWR Y
L0 y_n Y 1e-9
.ends ovt_celem2_ref
