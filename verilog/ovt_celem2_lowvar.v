// ovt_celem2_lowvar: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps
`default_nettype none

primitive ovt_celem2_lowvar_udp (IQ, A, B);
    output IQ;
    input A, B;
    reg IQ;
    table
    // A B : IQ : IQ+
        0 0 : ? : 0 ;
        1 1 : ? : 1 ;
        0 ? : 0 : 0 ;
        ? 1 : 1 : 1 ;
        ? 0 : 0 : 0 ;
        1 ? : 1 : 1 ;
    endtable
endprimitive

`celldefine
module ovt_celem2_lowvar (
    Y,
    A,
    B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output Y;
    input A, B;
`ifdef USE_POWER_PINS
    input VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire IQ;
    ovt_celem2_lowvar_udp state (IQ, A, B);
`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? IQ : 1'bx;
`else
    assign Y = IQ;
`endif
    specify
        if (B) (A => Y) = (1.5855820, 1.5855820);
        if (!B) (A => Y) = (3.6328300, 3.6328300);
        if (A) (B => Y) = (1.5569950, 1.5569950);
        if (!A) (B => Y) = (3.1603810, 3.1603810);
        ifnone (A => Y) = (3.6328300, 3.6328300);
        ifnone (B => Y) = (3.1603810, 3.1603810);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
