// ovt_celem2ib_r_ref: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps

primitive ovt_celem2ib_r_ref_udp (IQ, A, B_N, RESET_B);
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
module ovt_celem2ib_r_ref (Y, A, B_N, RESET_B);
    output Y;
    input A, B_N, RESET_B;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
    wire IQ;
    ovt_celem2ib_r_ref_udp state (IQ, A, B_N, RESET_B);
    assign Y = IQ;
    specify
        if ((!B_N & RESET_B)) (A => Y) = (0.5446352, 0.5446352);
        if ((B_N & RESET_B)) (A => Y) = (0.6340720, 0.6340720);
        if ((A & RESET_B)) (B_N => Y) = (0.7598401, 0.7598401);
        if ((!A & RESET_B)) (B_N => Y) = (0.7418662, 0.7418662);
        if ((A & !B_N)) (RESET_B => Y) = (0.6199505, 0.4919651);
        if ((A & B_N)) (RESET_B => Y) = (0.4404981, 0.4404981);
        if ((!A & !B_N)) (RESET_B => Y) = (0.4356387, 0.4356387);
    endspecify
endmodule
`endcelldefine
