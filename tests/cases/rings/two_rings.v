// hand-written case: two kit inverter loops
module two_rings (aa_n0, bb_n0);
  output aa_n0;
  output bb_n0;
  wire aa_n1;
  wire bb_n1;

  sky130_fd_sc_hd__inv_1 aa_inv0 (.A(aa_n0), .Y(aa_n1), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  sky130_fd_sc_hd__inv_1 aa_inv1 (.A(aa_n1), .Y(aa_n0), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  sky130_fd_sc_hd__inv_1 bb_inv0 (.A(bb_n0), .Y(bb_n1), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  sky130_fd_sc_hd__inv_1 bb_inv1 (.A(bb_n1), .Y(bb_n0), .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
endmodule
