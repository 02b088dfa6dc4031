// Muller and WCHB pipelines, STRs of ovt_celem2ib_r, a kit ring and two kit chains, for the
// ring macro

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
    rpipe_lowvar_ack_out,
    wpipe_ref_l_t,
    wpipe_ref_l_f,
    wpipe_ref_r_e,
    wpipe_ref_reset_b,
    wpipe_ref_r_t,
    wpipe_ref_r_f,
    wpipe_ref_l_e,
    wpipe_lowvar_l_t,
    wpipe_lowvar_l_f,
    wpipe_lowvar_r_e,
    wpipe_lowvar_reset_b,
    wpipe_lowvar_r_t,
    wpipe_lowvar_r_f,
    wpipe_lowvar_l_e,
    str_ref_reset_b,
    str_ref_out,
    str_lowvar_reset_b,
    str_lowvar_out,
    kit_ring_en,
    kit_ring_out,
    kit_dlygate_in,
    kit_dlygate_out,
    kit_chain_in,
    kit_chain_out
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

  input  wpipe_ref_l_t;
  input  wpipe_ref_l_f;
  input  wpipe_ref_r_e;
  input  wpipe_ref_reset_b;
  output wpipe_ref_r_t;
  output wpipe_ref_r_f;
  output wpipe_ref_l_e;

  input  wpipe_lowvar_l_t;
  input  wpipe_lowvar_l_f;
  input  wpipe_lowvar_r_e;
  input  wpipe_lowvar_reset_b;
  output wpipe_lowvar_r_t;
  output wpipe_lowvar_r_f;
  output wpipe_lowvar_l_e;

  input  str_ref_reset_b;
  output str_ref_out;

  input  str_lowvar_reset_b;
  output str_lowvar_out;

  input  kit_ring_en;
  output kit_ring_out;

  input  kit_dlygate_in;
  output kit_dlygate_out;

  input  kit_chain_in;
  output kit_chain_out;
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

  // ref STR, six stages, inverted junctions after stages 0, 2 and 4
  wire str_ref_y0;
  wire str_ref_y1;
  wire str_ref_y2;
  wire str_ref_y3;
  wire str_ref_y4;
  wire str_ref_y5;
  wire str_ref_a1;
  wire str_ref_bn0;
  wire str_ref_a3;
  wire str_ref_bn2;
  wire str_ref_a5;
  wire str_ref_bn4;
  wire str_ref_outn;

  ovt_celem2ib_r_ref str_ref_stage0 (
    .A(str_ref_y5),
    .B_N(str_ref_bn0),
    .RESET_B(str_ref_reset_b),
    .Y(str_ref_y0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_ref_fwdinv0 (
    .A(str_ref_y0),
    .Y(str_ref_a1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_ref_revinv0 (
    .A(str_ref_y1),
    .Y(str_ref_bn0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_ref str_ref_stage1 (
    .A(str_ref_a1),
    .B_N(str_ref_y2),
    .RESET_B(str_ref_reset_b),
    .Y(str_ref_y1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_ref str_ref_stage2 (
    .A(str_ref_y1),
    .B_N(str_ref_bn2),
    .RESET_B(str_ref_reset_b),
    .Y(str_ref_y2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_ref_fwdinv2 (
    .A(str_ref_y2),
    .Y(str_ref_a3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_ref_revinv2 (
    .A(str_ref_y3),
    .Y(str_ref_bn2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_ref str_ref_stage3 (
    .A(str_ref_a3),
    .B_N(str_ref_y4),
    .RESET_B(str_ref_reset_b),
    .Y(str_ref_y3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_ref str_ref_stage4 (
    .A(str_ref_y3),
    .B_N(str_ref_bn4),
    .RESET_B(str_ref_reset_b),
    .Y(str_ref_y4),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_ref_fwdinv4 (
    .A(str_ref_y4),
    .Y(str_ref_a5),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_ref_revinv4 (
    .A(str_ref_y5),
    .Y(str_ref_bn4),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_ref str_ref_stage5 (
    .A(str_ref_a5),
    .B_N(str_ref_y0),
    .RESET_B(str_ref_reset_b),
    .Y(str_ref_y5),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_2 str_ref_outinv (
    .A(str_ref_y0),
    .Y(str_ref_outn),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_2 str_ref_outbuf (
    .A(str_ref_outn),
    .X(str_ref_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  // lowvar STR, six stages, inverted junctions after stages 0, 2 and 4
  wire str_lowvar_y0;
  wire str_lowvar_y1;
  wire str_lowvar_y2;
  wire str_lowvar_y3;
  wire str_lowvar_y4;
  wire str_lowvar_y5;
  wire str_lowvar_a1;
  wire str_lowvar_bn0;
  wire str_lowvar_a3;
  wire str_lowvar_bn2;
  wire str_lowvar_a5;
  wire str_lowvar_bn4;
  wire str_lowvar_outn;

  ovt_celem2ib_r_lowvar str_lowvar_stage0 (
    .A(str_lowvar_y5),
    .B_N(str_lowvar_bn0),
    .RESET_B(str_lowvar_reset_b),
    .Y(str_lowvar_y0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_lowvar_fwdinv0 (
    .A(str_lowvar_y0),
    .Y(str_lowvar_a1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_lowvar_revinv0 (
    .A(str_lowvar_y1),
    .Y(str_lowvar_bn0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_lowvar str_lowvar_stage1 (
    .A(str_lowvar_a1),
    .B_N(str_lowvar_y2),
    .RESET_B(str_lowvar_reset_b),
    .Y(str_lowvar_y1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_lowvar str_lowvar_stage2 (
    .A(str_lowvar_y1),
    .B_N(str_lowvar_bn2),
    .RESET_B(str_lowvar_reset_b),
    .Y(str_lowvar_y2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_lowvar_fwdinv2 (
    .A(str_lowvar_y2),
    .Y(str_lowvar_a3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_lowvar_revinv2 (
    .A(str_lowvar_y3),
    .Y(str_lowvar_bn2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_lowvar str_lowvar_stage3 (
    .A(str_lowvar_a3),
    .B_N(str_lowvar_y4),
    .RESET_B(str_lowvar_reset_b),
    .Y(str_lowvar_y3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_lowvar str_lowvar_stage4 (
    .A(str_lowvar_y3),
    .B_N(str_lowvar_bn4),
    .RESET_B(str_lowvar_reset_b),
    .Y(str_lowvar_y4),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_lowvar_fwdinv4 (
    .A(str_lowvar_y4),
    .Y(str_lowvar_a5),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 str_lowvar_revinv4 (
    .A(str_lowvar_y5),
    .Y(str_lowvar_bn4),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_celem2ib_r_lowvar str_lowvar_stage5 (
    .A(str_lowvar_a5),
    .B_N(str_lowvar_y0),
    .RESET_B(str_lowvar_reset_b),
    .Y(str_lowvar_y5),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_2 str_lowvar_outinv (
    .A(str_lowvar_y0),
    .Y(str_lowvar_outn),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_2 str_lowvar_outbuf (
    .A(str_lowvar_outn),
    .X(str_lowvar_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  // kit ring, nand2 and six inverters
  wire kit_ring_n0;
  wire kit_ring_n1;
  wire kit_ring_n2;
  wire kit_ring_n3;
  wire kit_ring_n4;
  wire kit_ring_n5;
  wire kit_ring_n6;
  wire kit_ring_outn;

  sky130_fd_sc_hd__nand2_1 kit_ring_nand (
    .A(kit_ring_en),
    .B(kit_ring_n6),
    .Y(kit_ring_n0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_ring_inv1 (
    .A(kit_ring_n0),
    .Y(kit_ring_n1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_ring_inv2 (
    .A(kit_ring_n1),
    .Y(kit_ring_n2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_ring_inv3 (
    .A(kit_ring_n2),
    .Y(kit_ring_n3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_ring_inv4 (
    .A(kit_ring_n3),
    .Y(kit_ring_n4),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_ring_inv5 (
    .A(kit_ring_n4),
    .Y(kit_ring_n5),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_ring_inv6 (
    .A(kit_ring_n5),
    .Y(kit_ring_n6),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_2 kit_ring_outinv (
    .A(kit_ring_n6),
    .Y(kit_ring_outn),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_2 kit_ring_outbuf (
    .A(kit_ring_outn),
    .X(kit_ring_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  // kit delay gate
  sky130_fd_sc_hd__dlygate4sd3_1 kit_dlygate_cell (
    .A(kit_dlygate_in),
    .X(kit_dlygate_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  // kit inverter chain
  wire kit_chain_n0;
  wire kit_chain_n1;
  wire kit_chain_n2;
  wire kit_chain_n3;
  wire kit_chain_n4;

  sky130_fd_sc_hd__inv_1 kit_chain_inv0 (
    .A(kit_chain_in),
    .Y(kit_chain_n0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_chain_inv1 (
    .A(kit_chain_n0),
    .Y(kit_chain_n1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_chain_inv2 (
    .A(kit_chain_n1),
    .Y(kit_chain_n2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_chain_inv3 (
    .A(kit_chain_n2),
    .Y(kit_chain_n3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_chain_inv4 (
    .A(kit_chain_n3),
    .Y(kit_chain_n4),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__inv_1 kit_chain_inv5 (
    .A(kit_chain_n4),
    .Y(kit_chain_out),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  // ref WCHB pipeline
  wire wpipe_ref_t0;
  wire wpipe_ref_t1;
  wire wpipe_ref_t2;
  wire wpipe_ref_t3;
  wire wpipe_ref_f0;
  wire wpipe_ref_f1;
  wire wpipe_ref_f2;
  wire wpipe_ref_f3;
  wire wpipe_ref_e0;
  wire wpipe_ref_e1;
  wire wpipe_ref_e2;
  wire wpipe_ref_e3;

  ovt_wchb_ref wpipe_ref_stage0 (
    .L_T(wpipe_ref_l_t),
    .L_F(wpipe_ref_l_f),
    .R_E(wpipe_ref_e1),
    .RESET_B(wpipe_ref_reset_b),
    .R_T(wpipe_ref_t0),
    .R_F(wpipe_ref_f0),
    .L_E(wpipe_ref_e0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_wchb_ref wpipe_ref_stage1 (
    .L_T(wpipe_ref_t0),
    .L_F(wpipe_ref_f0),
    .R_E(wpipe_ref_e2),
    .RESET_B(wpipe_ref_reset_b),
    .R_T(wpipe_ref_t1),
    .R_F(wpipe_ref_f1),
    .L_E(wpipe_ref_e1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_wchb_ref wpipe_ref_stage2 (
    .L_T(wpipe_ref_t1),
    .L_F(wpipe_ref_f1),
    .R_E(wpipe_ref_e3),
    .RESET_B(wpipe_ref_reset_b),
    .R_T(wpipe_ref_t2),
    .R_F(wpipe_ref_f2),
    .L_E(wpipe_ref_e2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_wchb_ref wpipe_ref_stage3 (
    .L_T(wpipe_ref_t2),
    .L_F(wpipe_ref_f2),
    .R_E(wpipe_ref_r_e),
    .RESET_B(wpipe_ref_reset_b),
    .R_T(wpipe_ref_t3),
    .R_F(wpipe_ref_f3),
    .L_E(wpipe_ref_e3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 wpipe_ref_tbuf (
    .A(wpipe_ref_t3),
    .X(wpipe_ref_r_t),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 wpipe_ref_fbuf (
    .A(wpipe_ref_f3),
    .X(wpipe_ref_r_f),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 wpipe_ref_ebuf (
    .A(wpipe_ref_e0),
    .X(wpipe_ref_l_e),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  // lowvar WCHB pipeline
  wire wpipe_lowvar_t0;
  wire wpipe_lowvar_t1;
  wire wpipe_lowvar_t2;
  wire wpipe_lowvar_t3;
  wire wpipe_lowvar_f0;
  wire wpipe_lowvar_f1;
  wire wpipe_lowvar_f2;
  wire wpipe_lowvar_f3;
  wire wpipe_lowvar_e0;
  wire wpipe_lowvar_e1;
  wire wpipe_lowvar_e2;
  wire wpipe_lowvar_e3;

  ovt_wchb_lowvar wpipe_lowvar_stage0 (
    .L_T(wpipe_lowvar_l_t),
    .L_F(wpipe_lowvar_l_f),
    .R_E(wpipe_lowvar_e1),
    .RESET_B(wpipe_lowvar_reset_b),
    .R_T(wpipe_lowvar_t0),
    .R_F(wpipe_lowvar_f0),
    .L_E(wpipe_lowvar_e0),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_wchb_lowvar wpipe_lowvar_stage1 (
    .L_T(wpipe_lowvar_t0),
    .L_F(wpipe_lowvar_f0),
    .R_E(wpipe_lowvar_e2),
    .RESET_B(wpipe_lowvar_reset_b),
    .R_T(wpipe_lowvar_t1),
    .R_F(wpipe_lowvar_f1),
    .L_E(wpipe_lowvar_e1),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_wchb_lowvar wpipe_lowvar_stage2 (
    .L_T(wpipe_lowvar_t1),
    .L_F(wpipe_lowvar_f1),
    .R_E(wpipe_lowvar_e3),
    .RESET_B(wpipe_lowvar_reset_b),
    .R_T(wpipe_lowvar_t2),
    .R_F(wpipe_lowvar_f2),
    .L_E(wpipe_lowvar_e2),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  ovt_wchb_lowvar wpipe_lowvar_stage3 (
    .L_T(wpipe_lowvar_t2),
    .L_F(wpipe_lowvar_f2),
    .R_E(wpipe_lowvar_r_e),
    .RESET_B(wpipe_lowvar_reset_b),
    .R_T(wpipe_lowvar_t3),
    .R_F(wpipe_lowvar_f3),
    .L_E(wpipe_lowvar_e3),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 wpipe_lowvar_tbuf (
    .A(wpipe_lowvar_t3),
    .X(wpipe_lowvar_r_t),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 wpipe_lowvar_fbuf (
    .A(wpipe_lowvar_f3),
    .X(wpipe_lowvar_r_f),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );

  sky130_fd_sc_hd__buf_1 wpipe_lowvar_ebuf (
    .A(wpipe_lowvar_e0),
    .X(wpipe_lowvar_l_e),
    .VPWR(VPWR),
    .VGND(VGND),
    .VPB(VPWR),
    .VNB(VGND)
  );
endmodule
