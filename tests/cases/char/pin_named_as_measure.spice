* a cell whose input is named like one of the characteriser's measures
.subckt ovt_dly_case DLY VGND VNB VPB VPWR Y
.ends ovt_dly_case
