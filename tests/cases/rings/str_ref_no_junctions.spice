* hand-written case: the ref STR drawn without its three junction inverters
.subckt str_ref str_ref_out str_ref_reset_b VPWR VGND
xstage0 str_ref_y5 str_ref_y1 str_ref_reset_b VGND VGND VPWR VPWR str_ref_y0 ovt_celem2ib_r_ref
xstage1 str_ref_y0 str_ref_y2 str_ref_reset_b VGND VGND VPWR VPWR str_ref_y1 ovt_celem2ib_r_ref
xstage2 str_ref_y1 str_ref_y3 str_ref_reset_b VGND VGND VPWR VPWR str_ref_y2 ovt_celem2ib_r_ref
xstage3 str_ref_y2 str_ref_y4 str_ref_reset_b VGND VGND VPWR VPWR str_ref_y3 ovt_celem2ib_r_ref
xstage4 str_ref_y3 str_ref_y5 str_ref_reset_b VGND VGND VPWR VPWR str_ref_y4 ovt_celem2ib_r_ref
xstage5 str_ref_y4 str_ref_y0 str_ref_reset_b VGND VGND VPWR VPWR str_ref_y5 ovt_celem2ib_r_ref
xoutinv str_ref_y0 VGND VGND VPWR VPWR str_ref_outn sky130_fd_sc_hd__inv_2
xoutbuf str_ref_outn VGND VGND VPWR VPWR str_ref_out sky130_fd_sc_hd__buf_2
.ends
