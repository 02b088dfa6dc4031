* ovt_wchb_lowvar: dual-rail weak-conditioned half buffer, low-spread sizing
*
*   R_T = C(L_T, R_E), R_F = C(L_F, R_E), L_E = NOR(R_T, R_F, !RESET_B)
*
* Same topology, device names and layout order as ovt_wchb_ref, with
* sky130_fd_pr__nfet_01v8 and pfet_01v8_hvt, every W = 1.0 um drawn as two 0.5 um
* fingers. The hvt pfets let the cell carry the kit's full HVTP band, so it abuts like a
* kit cell in any row and flip.
*
* device group                L (um)  reason
* C-element main stacks         1.0   ovt_celem2_lowvar's choice: they set the forward
*                                     delay, and the long channel lowers the period's
*                                     corner spread and mismatch
* C-element output inverters    1.0   ovt_celem2_lowvar's choice: also in the signal path
* C-element feedback, keepers   0.5   ovt_celem2_lowvar's choice: they only hold the state,
*                                     so they stay short to keep the load on the inner
*                                     node small
* NOR3                          1.0   L_E is the acknowledge that every handshake cycle
*                                     passes through, so it is in the signal path as
*                                     much as the C-elements and gets the same long
*                                     channel for the same reason
* reset inverter                0.5   it only sets the NOR3's reset input at reset and at
*                                     release, off the handshake cycle, so it stays short,
*                                     which keeps RESET_B's pin capacitance small
*
* R_T_N and R_F_N are the C-elements' inner nodes and RESET is the inverted reset.
*
* Sizes are in um (scale 1e-6).

.subckt ovt_wchb_lowvar L_E L_F L_T RESET_B R_E R_F R_T VGND VNB VPB VPWR

* true rail: series pull-down and pull-up, R_E at the rails
XMTNB tn1 R_E VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMTNA R_T_N L_T tn1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMTPB tp1 R_E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0
XMTPA R_T_N L_T tp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

* true rail: feedback through R_T and the parallel pairs
XMTNY R_T_N R_T tn2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMTNFA tn2 L_T VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMTNFB tn2 R_E VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMTPY R_T_N R_T tp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMTPFA tp2 L_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMTPFB tp2 R_E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5

* true rail: output inverter
XMTNI R_T R_T_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMTPI R_T R_T_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

* false rail: series pull-down and pull-up, R_E at the rails
XMFNB fn1 R_E VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMFNA R_F_N L_F fn1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMFPB fp1 R_E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0
XMFPA R_F_N L_F fp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

* false rail: feedback through R_F and the parallel pairs
XMFNY R_F_N R_F fn2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMFNFA fn2 L_F VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMFNFB fn2 R_E VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMFPY R_F_N R_F fp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMFPFA fp2 L_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5
XMFPFB fp2 R_E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5

* false rail: output inverter
XMFNI R_F R_F_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMFPI R_F R_F_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

* reset inverter: RESET = !RESET_B
XMRN RESET RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
XMRP RESET RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.5

* NOR3: L_E = !(R_T | R_F | RESET), the reset input at the supply end of the pfet stack
XMENT L_E R_T VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMENF L_E R_F VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMENR L_E RESET VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=1.0
XMEPR ep1 RESET VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0
XMEPF ep2 R_F ep1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0
XMEPT L_E R_T ep2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=1.0

.ends
