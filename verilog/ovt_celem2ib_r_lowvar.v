// ovt_celem2ib_r_lowvar: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps
`default_nettype none

primitive ovt_celem2ib_r_lowvar_udp (IQ, A, B_N, RESET_B);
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
module ovt_celem2ib_r_lowvar (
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
    ovt_celem2ib_r_lowvar_udp state (IQ, A, B_N, RESET_B);
`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? IQ : 1'bx;
`else
    assign Y = IQ;
`endif
    specify
        if ((!B_N & RESET_B)) (A => Y) = (2.1294940, 2.1294940);
        if ((B_N & RESET_B)) (A => Y) = (3.8624180, 3.8624180);
        if ((A & RESET_B)) (B_N => Y) = (3.6878630, 3.6878630);
        if ((!A & RESET_B)) (B_N => Y) = (3.9024080, 3.9024080);
        if ((A & !B_N)) (RESET_B => Y) = (2.5138710, 3.0090450);
        if ((A & B_N)) (RESET_B => Y) = (2.5649610, 2.5649610);
        if ((!A & !B_N)) (RESET_B => Y) = (2.4330660, 2.4330660);
        ifnone (A => Y) = (3.8624180, 3.8624180);
        ifnone (B_N => Y) = (3.9024080, 3.9024080);
        ifnone (RESET_B => Y) = (2.5649610, 3.0090450);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
