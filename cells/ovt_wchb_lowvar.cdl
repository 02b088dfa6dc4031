* ovt_wchb_lowvar: dual-rail weak-conditioned half buffer, low-spread sizing
*
*   R_T = C(L_T, R_E), R_F = C(L_F, R_E), L_E = NOR(R_T, R_F, !RESET_B)
*
* Same topology and device names as ovt_wchb_ref, with sky130_fd_pr__nfet_01v8 and
* pfet_01v8_hvt. The hvt pfets let the cell carry the kit's full HVTP band, so it abuts
* like a kit cell in any row and flip. The sizing follows the architecture's lowvar rule
* (section Cells) and fits one row between the macro's taps at 58 sites.
*
* device group             W (um)         L (um)  reason
* C-element main stacks    1.0, 2 x 0.5   0.93    they set the forward delay, and the long
*                                                 channel lowers the period's corner
*                                                 spread and mismatch
* C-element output         1.0, 2 x 0.5   0.93    also in the signal path
* inverters
* NOR3                     1.0, 2 x 0.5   0.93    L_E is the acknowledge that every
*                                                 handshake cycle passes through
* output keepers           1.0, 2 x 0.5   0.15    they only hold the state, so they stay
* (XMTNY XMTPY XMFNY XMFPY)                       short to keep the load on the inner node
*                                                 small; two fingers, so that no net of the
*                                                 strip needs a diffusion break
* feedback pairs           0.5, 1 finger  0.15    they only hold the state, and one finger
* (XM?NF?, XM?PF?)                                each is what the strip has room for
* reset inverter           0.5, 1 finger  0.15    it only sets the NOR3's reset input at
*                                                 reset and release, off the handshake cycle
*
* 0.93 um is the architecture's signal-path length. The 27 gate columns then take 26.49 um
* of the 26.68 um of 58 sites, and the drawn cell passes DRC and LVS at that length. The
* short holding devices only strengthen the hold, because the feedback is a static path
* gated by the inputs. R_T_N and R_F_N are the C-elements' inner nodes and RESET is the
* inverted reset.
*
* Sizes are in um (scale 1e-6).

.subckt ovt_wchb_lowvar L_E L_F L_T RESET_B R_E R_F R_T VGND VNB VPB VPWR

* true rail: series pull-down and pull-up, R_E at the rails
XMTNB tn1 R_E VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.93
XMTNA R_T_N L_T tn1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.93
XMTPB tp1 R_E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.93
XMTPA R_T_N L_T tp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.93

* true rail: feedback through R_T and the parallel pairs
XMTNY R_T_N R_T tn2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMTNFA tn2 L_T VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMTNFB tn2 R_E VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMTPY R_T_N R_T tp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMTPFA tp2 L_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMTPFB tp2 R_E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15

* true rail: output inverter
XMTNI R_T R_T_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.93
XMTPI R_T R_T_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.93

* false rail: series pull-down and pull-up, R_E at the rails
XMFNB fn1 R_E VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.93
XMFNA R_F_N L_F fn1 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.93
XMFPB fp1 R_E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.93
XMFPA R_F_N L_F fp1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.93

* false rail: feedback through R_F and the parallel pairs
XMFNY R_F_N R_F fn2 VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XMFNFA fn2 L_F VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMFNFB fn2 R_E VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMFPY R_F_N R_F fp2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
XMFPFA fp2 L_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15
XMFPFB fp2 R_E VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15

* false rail: output inverter
XMFNI R_F R_F_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.93
XMFPI R_F R_F_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.93

* reset inverter: RESET = !RESET_B
XMRN RESET RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMRP RESET RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15

* NOR3: L_E = !(R_T | R_F | RESET), the reset input at the supply end of the pfet stack
XMENT L_E R_T VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.93
XMENF L_E R_F VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.93
XMENR L_E RESET VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.93
XMEPR ep1 RESET VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.93
XMEPF ep2 R_F ep1 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.93
XMEPT L_E R_T ep2 VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.93

.ends
