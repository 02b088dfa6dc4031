// ovt_celem2_lowvar: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps

primitive ovt_celem2_lowvar_udp (IQ, A, B);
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
module ovt_celem2_lowvar (Y, A, B);
    output Y;
    input A, B;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
    wire IQ;
    ovt_celem2_lowvar_udp state (IQ, A, B);
    assign Y = IQ;
    specify
        if (B) (A => Y) = (1.5860870, 1.5860870);
        if (!B) (A => Y) = (3.6318820, 3.6318820);
        if (A) (B => Y) = (1.5576000, 1.5576000);
        if (!A) (B => Y) = (3.1601570, 3.1601570);
    endspecify
endmodule
`endcelldefine
