// ovt_celem2ib_r_ref: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps
`default_nettype none

primitive ovt_celem2ib_r_ref_udp (IQ, A, B_N, RESET_B);
    output IQ;
    input A, B_N, RESET_B;
    reg IQ;
    table
    // A B_N RESET_B : IQ : IQ+
        ? ? 0 : ? : 0 ;
        0 1 ? : ? : 0 ;
        1 0 1 : ? : 1 ;
        0 ? ? : 0 : 0 ;
        ? 0 1 : 1 : 1 ;
        ? 1 ? : 0 : 0 ;
        1 ? 1 : 1 : 1 ;
    endtable
endprimitive

`celldefine
module ovt_celem2ib_r_ref (
    Y,
    A,
    B_N,
    RESET_B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input A, B_N, RESET_B;
`ifdef USE_POWER_PINS
    input VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire IQ;
    ovt_celem2ib_r_ref_udp state (IQ, A, B_N, RESET_B);
`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? IQ : 1'bx;
`else
    assign Y = IQ;
`endif
    specify
        if ((!B_N & RESET_B)) (A => Y) = (0.5446352, 0.5446352);
        if ((B_N & RESET_B)) (A => Y) = (0.6340720, 0.6340720);
        if ((A & RESET_B)) (B_N => Y) = (0.7598401, 0.7598401);
        if ((!A & RESET_B)) (B_N => Y) = (0.7418662, 0.7418662);
        if ((A & !B_N)) (RESET_B => Y) = (0.6199505, 0.4919651);
        if ((A & B_N)) (RESET_B => Y) = (0.4404981, 0.4404981);
        if ((!A & !B_N)) (RESET_B => Y) = (0.4356387, 0.4356387);
        ifnone (A => Y) = (0.6340720, 0.6340720);
        ifnone (B_N => Y) = (0.7598401, 0.7598401);
        ifnone (RESET_B => Y) = (0.6199505, 0.4919651);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
