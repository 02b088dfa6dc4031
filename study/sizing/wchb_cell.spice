* ovt_wchb with per-group W and L, filled in by wchb_ring.py (sizes in um, scale 1e-6)

.subckt ${cell} L_E L_F L_T RESET_B R_E R_F R_T VGND VNB VPB VPWR

* true rail main stacks
XMTNB tn1 R_E VGND VNB ${nfet} w=${w_main} l=${l_main}
XMTNA R_T_N L_T tn1 VNB ${nfet} w=${w_main} l=${l_main}
XMTPB tp1 R_E VPWR VPB ${pfet} w=${w_main} l=${l_main}
XMTPA R_T_N L_T tp1 VPB ${pfet} w=${w_main} l=${l_main}

* true rail keepers and feedback pairs
XMTNY R_T_N R_T tn2 VNB ${nfet} w=${w_keeper} l=${l_keeper}
XMTNFA tn2 L_T VGND VNB ${nfet} w=${w_feedback} l=${l_feedback}
XMTNFB tn2 R_E VGND VNB ${nfet} w=${w_feedback} l=${l_feedback}
XMTPY R_T_N R_T tp2 VPB ${pfet} w=${w_keeper} l=${l_keeper}
XMTPFA tp2 L_T VPWR VPB ${pfet} w=${w_feedback} l=${l_feedback}
XMTPFB tp2 R_E VPWR VPB ${pfet} w=${w_feedback} l=${l_feedback}

* true rail output inverter
XMTNI R_T R_T_N VGND VNB ${nfet} w=${w_inverter} l=${l_inverter}
XMTPI R_T R_T_N VPWR VPB ${pfet} w=${w_inverter} l=${l_inverter}

* false rail main stacks
XMFNB fn1 R_E VGND VNB ${nfet} w=${w_main} l=${l_main}
XMFNA R_F_N L_F fn1 VNB ${nfet} w=${w_main} l=${l_main}
XMFPB fp1 R_E VPWR VPB ${pfet} w=${w_main} l=${l_main}
XMFPA R_F_N L_F fp1 VPB ${pfet} w=${w_main} l=${l_main}

* false rail keepers and feedback pairs
XMFNY R_F_N R_F fn2 VNB ${nfet} w=${w_keeper} l=${l_keeper}
XMFNFA fn2 L_F VGND VNB ${nfet} w=${w_feedback} l=${l_feedback}
XMFNFB fn2 R_E VGND VNB ${nfet} w=${w_feedback} l=${l_feedback}
XMFPY R_F_N R_F fp2 VPB ${pfet} w=${w_keeper} l=${l_keeper}
XMFPFA fp2 L_F VPWR VPB ${pfet} w=${w_feedback} l=${l_feedback}
XMFPFB fp2 R_E VPWR VPB ${pfet} w=${w_feedback} l=${l_feedback}

* false rail output inverter
XMFNI R_F R_F_N VGND VNB ${nfet} w=${w_inverter} l=${l_inverter}
XMFPI R_F R_F_N VPWR VPB ${pfet} w=${w_inverter} l=${l_inverter}

* reset inverter
XMRN RESET RESET_B VGND VNB ${nfet} w=${w_reset} l=${l_reset}
XMRP RESET RESET_B VPWR VPB ${pfet} w=${w_reset} l=${l_reset}

* NOR3 on R_T, R_F and RESET
XMENT L_E R_T VGND VNB ${nfet} w=${w_nor} l=${l_nor}
XMENF L_E R_F VGND VNB ${nfet} w=${w_nor} l=${l_nor}
XMENR L_E RESET VGND VNB ${nfet} w=${w_nor} l=${l_nor}
XMEPR ep1 RESET VPWR VPB ${pfet} w=${w_nor} l=${l_nor}
XMEPF ep2 R_F ep1 VPB ${pfet} w=${w_nor} l=${l_nor}
XMEPT L_E R_T ep2 VPB ${pfet} w=${w_nor} l=${l_nor}

.ends
