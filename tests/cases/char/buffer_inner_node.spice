* a one-input cell with one inner node, for runs on the fake ngspice
.subckt ovt_buffer_case A VGND VNB VPB VPWR Y
R0 A mid 1e3
C0 mid VGND 1e-15
.ends ovt_buffer_case
