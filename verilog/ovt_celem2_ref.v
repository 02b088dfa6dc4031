// ovt_celem2_ref: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps
`default_nettype none

primitive ovt_celem2_ref_udp (IQ, A, B);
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
module ovt_celem2_ref (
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
    ovt_celem2_ref_udp state (IQ, A, B);
`ifdef USE_POWER_PINS
    assign Y = (VPWR === 1'b1 && VGND === 1'b0) ? IQ : 1'bx;
`else
    assign Y = IQ;
`endif
    specify
        if (B) (A => Y) = (0.4035619, 0.4035619);
        if (!B) (A => Y) = (0.5896662, 0.5896662);
        if (A) (B => Y) = (0.3891620, 0.3891620);
        if (!A) (B => Y) = (0.5631259, 0.5631259);
        ifnone (A => Y) = (0.5896662, 0.5896662);
        ifnone (B => Y) = (0.5631259, 0.5631259);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
