// Muller pipelines of ovt_celem2 and ovt_celem2ib_r, one of each for each sizing, for the ring macro

module ovtempo_rings (
    VPWR,
    VGND,
    pipe_ref_req_in,
    pipe_ref_ack_in,
    pipe_ref_req_out,
    pipe_ref_ack_out,
    pipe_lowvar_req_in,
    pipe_lowvar_ack_in,
    pipe_lowvar_req_out,
    pipe_lowvar_ack_out,
    rpipe_ref_req_in,
    rpipe_ref_ack_in,
    rpipe_ref_reset_b,
    rpipe_ref_req_out,
    rpipe_ref_ack_out,
    rpipe_lowvar_req_in,
    rpipe_lowvar_ack_in,
    rpipe_lowvar_reset_b,
    rpipe_lowvar_req_out,
    rpipe_lowvar_ack_out
);

  inout VPWR;
  inout VGND;

  input  pipe_ref_req_in;
  input  pipe_ref_ack_in;
  output pipe_ref_req_out;
  output pipe_ref_ack_out;

  input  pipe_lowvar_req_in;
  input  pipe_lowvar_ack_in;
  output pipe_lowvar_req_out;
  output pipe_lowvar_ack_out;

  input  rpipe_ref_req_in;
  input  rpipe_ref_ack_in;
  input  rpipe_ref_reset_b;
  output rpipe_ref_req_out;
  output rpipe_ref_ack_out;

  input  rpipe_lowvar_req_in;
  input  rpipe_lowvar_ack_in;
  input  rpipe_lowvar_reset_b;
  output rpipe_lowvar_req_out;
  output rpipe_lowvar_ack_out;
  // ref pipeline
  wire pipe_ref_y0;
  wire pipe_ref_y1;
  wire pipe_ref_y2;
  wire pipe_ref_y3;
  wire pipe_ref_b0;
  wire pipe_ref_b1;
  wire pipe_ref_b2;
  wire pipe_ref_b3;

  ovt_celem2_ref pipe_ref_stage0 (
    .A(pipe_ref_req_in),
    .B(pipe_ref_b0),
    .Y(pipe_ref_y0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 pipe_ref_ackinv0 (
    .A(pipe_ref_y1),
    .Y(pipe_ref_b0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2_ref pipe_ref_stage1 (
    .A(pipe_ref_y0),
    .B(pipe_ref_b1),
    .Y(pipe_ref_y1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 pipe_ref_ackinv1 (
    .A(pipe_ref_y2),
    .Y(pipe_ref_b1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2_ref pipe_ref_stage2 (
    .A(pipe_ref_y1),
    .B(pipe_ref_b2),
    .Y(pipe_ref_y2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 pipe_ref_ackinv2 (
    .A(pipe_ref_y3),
    .Y(pipe_ref_b2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2_ref pipe_ref_stage3 (
    .A(pipe_ref_y2),
    .B(pipe_ref_b3),
    .Y(pipe_ref_y3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 pipe_ref_ackinv3 (
    .A(pipe_ref_ack_in),
    .Y(pipe_ref_b3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 pipe_ref_reqbuf (
    .A(pipe_ref_y3),
    .X(pipe_ref_req_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 pipe_ref_ackbuf (
    .A(pipe_ref_y0),
    .X(pipe_ref_ack_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  // lowvar pipeline
  wire pipe_lowvar_y0;
  wire pipe_lowvar_y1;
  wire pipe_lowvar_y2;
  wire pipe_lowvar_y3;
  wire pipe_lowvar_b0;
  wire pipe_lowvar_b1;
  wire pipe_lowvar_b2;
  wire pipe_lowvar_b3;

  ovt_celem2_lowvar pipe_lowvar_stage0 (
    .A(pipe_lowvar_req_in),
    .B(pipe_lowvar_b0),
    .Y(pipe_lowvar_y0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 pipe_lowvar_ackinv0 (
    .A(pipe_lowvar_y1),
    .Y(pipe_lowvar_b0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2_lowvar pipe_lowvar_stage1 (
    .A(pipe_lowvar_y0),
    .B(pipe_lowvar_b1),
    .Y(pipe_lowvar_y1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 pipe_lowvar_ackinv1 (
    .A(pipe_lowvar_y2),
    .Y(pipe_lowvar_b1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2_lowvar pipe_lowvar_stage2 (
    .A(pipe_lowvar_y1),
    .B(pipe_lowvar_b2),
    .Y(pipe_lowvar_y2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 pipe_lowvar_ackinv2 (
    .A(pipe_lowvar_y3),
    .Y(pipe_lowvar_b2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2_lowvar pipe_lowvar_stage3 (
    .A(pipe_lowvar_y2),
    .B(pipe_lowvar_b3),
    .Y(pipe_lowvar_y3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 pipe_lowvar_ackinv3 (
    .A(pipe_lowvar_ack_in),
    .Y(pipe_lowvar_b3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 pipe_lowvar_reqbuf (
    .A(pipe_lowvar_y3),
    .X(pipe_lowvar_req_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 pipe_lowvar_ackbuf (
    .A(pipe_lowvar_y0),
    .X(pipe_lowvar_ack_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  // ref pipeline with reset, acknowledge taken inverted by B_N
  wire rpipe_ref_y0;
  wire rpipe_ref_y1;
  wire rpipe_ref_y2;
  wire rpipe_ref_y3;

  ovt_celem2ib_r_ref rpipe_ref_stage0 (
    .A(rpipe_ref_req_in),
    .B_N(rpipe_ref_y1),
    .RESET_B(rpipe_ref_reset_b),
    .Y(rpipe_ref_y0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_ref rpipe_ref_stage1 (
    .A(rpipe_ref_y0),
    .B_N(rpipe_ref_y2),
    .RESET_B(rpipe_ref_reset_b),
    .Y(rpipe_ref_y1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_ref rpipe_ref_stage2 (
    .A(rpipe_ref_y1),
    .B_N(rpipe_ref_y3),
    .RESET_B(rpipe_ref_reset_b),
    .Y(rpipe_ref_y2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_ref rpipe_ref_stage3 (
    .A(rpipe_ref_y2),
    .B_N(rpipe_ref_ack_in),
    .RESET_B(rpipe_ref_reset_b),
    .Y(rpipe_ref_y3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 rpipe_ref_reqbuf (
    .A(rpipe_ref_y3),
    .X(rpipe_ref_req_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 rpipe_ref_ackbuf (
    .A(rpipe_ref_y0),
    .X(rpipe_ref_ack_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  // lowvar pipeline with reset, acknowledge taken inverted by B_N
  wire rpipe_lowvar_y0;
  wire rpipe_lowvar_y1;
  wire rpipe_lowvar_y2;
  wire rpipe_lowvar_y3;

  ovt_celem2ib_r_lowvar rpipe_lowvar_stage0 (
    .A(rpipe_lowvar_req_in),
    .B_N(rpipe_lowvar_y1),
    .RESET_B(rpipe_lowvar_reset_b),
    .Y(rpipe_lowvar_y0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_lowvar rpipe_lowvar_stage1 (
    .A(rpipe_lowvar_y0),
    .B_N(rpipe_lowvar_y2),
    .RESET_B(rpipe_lowvar_reset_b),
    .Y(rpipe_lowvar_y1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_lowvar rpipe_lowvar_stage2 (
    .A(rpipe_lowvar_y1),
    .B_N(rpipe_lowvar_y3),
    .RESET_B(rpipe_lowvar_reset_b),
    .Y(rpipe_lowvar_y2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_lowvar rpipe_lowvar_stage3 (
    .A(rpipe_lowvar_y2),
    .B_N(rpipe_lowvar_ack_in),
    .RESET_B(rpipe_lowvar_reset_b),
    .Y(rpipe_lowvar_y3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 rpipe_lowvar_reqbuf (
    .A(rpipe_lowvar_y3),
    .X(rpipe_lowvar_req_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 rpipe_lowvar_ackbuf (
    .A(rpipe_lowvar_y0),
    .X(rpipe_lowvar_ack_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );
endmodule
