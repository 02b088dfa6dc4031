// ovt_celem2_ref: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps

primitive ovt_celem2_ref_udp (IQ, A, B);
    output IQ;
    input A, B;
    reg IQ;
    table
    // A B : IQ : IQ+
        0 0 : ? : 0 ;
        1 1 : ? : 1 ;
        0 1 : ? : - ;
        1 0 : ? : - ;
    endtable
endprimitive

`celldefine
module ovt_celem2_ref (Y, A, B);
    output Y;
    input A, B;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
    wire IQ;
    ovt_celem2_ref_udp state (IQ, A, B);
    assign Y = IQ;
    specify
        if (B) (A => Y) = (0.4035619, 0.4035619);
        if (!B) (A => Y) = (0.5896662, 0.5896662);
        if (A) (B => Y) = (0.3891620, 0.3891620);
        if (!A) (B => Y) = (0.5631259, 0.5631259);
    endspecify
endmodule
`endcelldefine
