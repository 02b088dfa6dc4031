* ovt_wchb_ref: dual-rail weak-conditioned half buffer, reference sizing
*
*   R_T = C(L_T, R_E), R_F = C(L_F, R_E), L_E = NOR(R_T, R_F, !RESET_B)
*
* The topology is the reference's Wchb ("QDI Buffer - A More complicated example",
* CircuitBrew documentation, sections Circuit implementation of a Buffer and Buffer
* chain): two C-elements, a NOR3 and an inverter on the reset. Each C-element is
* ovt_celem2_ref's circuit, with both feedback pairs connected, not the printed Celement2.
* RESET_B does not reach the C-elements: while it is low L_E is low, so a stage empties
* once its own L_T, L_F and R_E have returned to zero.
*
* Every device is the reference listing's sky130_fd_pr__*_01v8_lvt at W = 1.0 um,
* L = 0.5 um, drawn as two 0.5 um fingers. R_T_N and R_F_N are the C-elements' inner
* nodes and RESET is the inverted reset.
*
* Sizes are in um (scale 1e-6).

.subckt ovt_wchb_ref L_E L_F L_T RESET_B R_E R_F R_T VGND VNB VPB VPWR

* true rail: series pull-down and pull-up, R_E at the rails
XMTNB tn1 R_E VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMTNA R_T_N L_T tn1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMTPB tp1 R_E VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMTPA R_T_N L_T tp1 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* true rail: feedback through R_T and the parallel pairs
XMTNY R_T_N R_T tn2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMTNFA tn2 L_T VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMTNFB tn2 R_E VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMTPY R_T_N R_T tp2 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMTPFA tp2 L_T VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMTPFB tp2 R_E VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* true rail: output inverter
XMTNI R_T R_T_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMTPI R_T R_T_N VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* false rail: series pull-down and pull-up, R_E at the rails
XMFNB fn1 R_E VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMFNA R_F_N L_F fn1 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMFPB fp1 R_E VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMFPA R_F_N L_F fp1 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* false rail: feedback through R_F and the parallel pairs
XMFNY R_F_N R_F fn2 VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMFNFA fn2 L_F VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMFNFB fn2 R_E VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMFPY R_F_N R_F fp2 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMFPFA fp2 L_F VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMFPFB fp2 R_E VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* false rail: output inverter
XMFNI R_F R_F_N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMFPI R_F R_F_N VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* reset inverter: RESET = !RESET_B
XMRN RESET RESET_B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMRP RESET RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

* NOR3: L_E = !(R_T | R_F | RESET), the reset input at the supply end of the pfet stack
XMENT L_E R_T VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMENF L_E R_F VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMENR L_E RESET VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5
XMEPR ep1 RESET VPWR VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMEPF ep2 R_F ep1 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5
XMEPT L_E R_T ep2 VPB sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5

.ends
