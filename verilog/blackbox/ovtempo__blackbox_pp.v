// ovtempo cells with power pins, black boxes: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps
`default_nettype none

(* blackbox *)
module ovt_celem2_ref (
    Y,
    A,
    B,
    VPWR,
    VGND,
    VPB,
    VNB
);
    output Y;
    input A;
    input B;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
endmodule

(* blackbox *)
module ovt_celem2_lowvar (
    Y,
    A,
    B,
    VPWR,
    VGND,
    VPB,
    VNB
);
    output Y;
    input A;
    input B;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
endmodule

(* blackbox *)
module ovt_celem2ib_r_ref (
    Y,
    A,
    B_N,
    RESET_B,
    VPWR,
    VGND,
    VPB,
    VNB
);
    output Y;
    input A;
    input B_N;
    input RESET_B;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
endmodule

(* blackbox *)
module ovt_celem2ib_r_lowvar (
    Y,
    A,
    B_N,
    RESET_B,
    VPWR,
    VGND,
    VPB,
    VNB
);
    output Y;
    input A;
    input B_N;
    input RESET_B;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
endmodule

(* blackbox *)
module ovt_wchb_ref (
    R_T,
    R_F,
    L_E,
    L_T,
    L_F,
    R_E,
    RESET_B,
    VPWR,
    VGND,
    VPB,
    VNB
);
    output R_T;
    output R_F;
    output L_E;
    input L_T;
    input L_F;
    input R_E;
    input RESET_B;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
endmodule

(* blackbox *)
module ovt_wchb_lowvar (
    R_T,
    R_F,
    L_E,
    L_T,
    L_F,
    R_E,
    RESET_B,
    VPWR,
    VGND,
    VPB,
    VNB
);
    output R_T;
    output R_F;
    output L_E;
    input L_T;
    input L_F;
    input R_E;
    input RESET_B;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
endmodule
`default_nettype wire
