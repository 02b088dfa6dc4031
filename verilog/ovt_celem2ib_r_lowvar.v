// ovt_celem2ib_r_lowvar: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps

primitive ovt_celem2ib_r_lowvar_udp (IQ, A, B_N, RESET_B);
    output IQ;
    input A, B_N, RESET_B;
    reg IQ;
    table
    // A B_N RESET_B : IQ : IQ+
        ? ? 0 : ? : 0 ;
        1 0 1 : ? : 1 ;
        0 1 1 : ? : 0 ;
        0 0 1 : ? : - ;
        1 1 1 : ? : - ;
    endtable
endprimitive

`celldefine
module ovt_celem2ib_r_lowvar (Y, A, B_N, RESET_B);
    output Y;
    input A, B_N, RESET_B;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
    wire IQ;
    ovt_celem2ib_r_lowvar_udp state (IQ, A, B_N, RESET_B);
    assign Y = IQ;
    specify
        if ((!B_N & RESET_B)) (A => Y) = (2.1311300, 2.1311300);
        if ((B_N & RESET_B)) (A => Y) = (3.8598890, 3.8598890);
        if ((A & RESET_B)) (B_N => Y) = (3.6883990, 3.6883990);
        if ((!A & RESET_B)) (B_N => Y) = (3.9027020, 3.9027020);
        if ((A & !B_N)) (RESET_B => Y) = (2.5149320, 3.0095470);
        if ((A & B_N)) (RESET_B => Y) = (2.5649660, 2.5649660);
        if ((!A & !B_N)) (RESET_B => Y) = (2.4330690, 2.4330690);
    endspecify
endmodule
`endcelldefine
