// Two ovt_wchb stages in a row, the reference sizing first, for the model tests

module wchb_pair (
    VPWR,
    VGND,
    reset_b,
    in_t,
    in_f,
    in_e,
    out_t,
    out_f,
    out_e
);

  inout VPWR;
  inout VGND;

  input  reset_b;
  input  in_t;
  input  in_f;
  output in_e;
  output out_t;
  output out_f;
  input  out_e;

  wire mid_t;
  wire mid_f;
  wire mid_e;

  ovt_wchb_ref first (.L_T(in_t), .L_F(in_f), .R_E(mid_e), .RESET_B(reset_b),
      .R_T(mid_t), .R_F(mid_f), .L_E(in_e),
      .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));
  ovt_wchb_lowvar second (.L_T(mid_t), .L_F(mid_f), .R_E(out_e), .RESET_B(reset_b),
      .R_T(out_t), .R_F(out_f), .L_E(mid_e),
      .VPWR(VPWR), .VGND(VGND), .VPB(VPWR), .VNB(VGND));

endmodule
