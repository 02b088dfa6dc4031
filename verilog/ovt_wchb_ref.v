// ovt_wchb_ref: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps
`default_nettype none

primitive ovt_wchb_ref_iq_t_udp (IQ_T, L_T, R_E);
    output IQ_T;
    input L_T, R_E;
    reg IQ_T;
    table
    // L_T R_E : IQ_T : IQ_T+
        0 0 : ? : 0 ;
        1 1 : ? : 1 ;
        0 ? : 0 : 0 ;
        ? 1 : 1 : 1 ;
        ? 0 : 0 : 0 ;
        1 ? : 1 : 1 ;
    endtable
endprimitive

primitive ovt_wchb_ref_iq_f_udp (IQ_F, L_F, R_E);
    output IQ_F;
    input L_F, R_E;
    reg IQ_F;
    table
    // L_F R_E : IQ_F : IQ_F+
        0 0 : ? : 0 ;
        1 1 : ? : 1 ;
        0 ? : 0 : 0 ;
        ? 1 : 1 : 1 ;
        ? 0 : 0 : 0 ;
        1 ? : 1 : 1 ;
    endtable
endprimitive

`celldefine
module ovt_wchb_ref (
    R_T,
    R_F,
    L_E,
    L_T,
    L_F,
    R_E,
    RESET_B
`ifdef USE_POWER_PINS
    ,
    VPWR,
    VGND,
    VPB,
    VNB
`endif
);
    output R_T, R_F, L_E;
    input L_T, L_F, R_E, RESET_B;
`ifdef USE_POWER_PINS
    input VPWR, VGND, VPB, VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire IQ_T;
    ovt_wchb_ref_iq_t_udp state_iq_t (IQ_T, L_T, R_E);
    wire IQ_F;
    ovt_wchb_ref_iq_f_udp state_iq_f (IQ_F, L_F, R_E);
`ifdef USE_POWER_PINS
    assign R_T = (VPWR === 1'b1 && VGND === 1'b0) ? IQ_T : 1'bx;
    assign R_F = (VPWR === 1'b1 && VGND === 1'b0) ? IQ_F : 1'bx;
    assign L_E = (VPWR === 1'b1 && VGND === 1'b0) ? !((IQ_T | IQ_F) | !RESET_B) : 1'bx;
`else
    assign R_T = IQ_T;
    assign R_F = IQ_F;
    assign L_E = !((IQ_T | IQ_F) | !RESET_B);
`endif
    specify
        if (R_E) (L_T => R_T) = (0.4805734, 0.4805734);
        if (!R_E) (L_T => R_T) = (0.6531421, 0.6531421);
        if (L_T) (R_E => R_T) = (0.4658108, 0.4658108);
        if (!L_T) (R_E => R_T) = (0.6257355, 0.6257355);
        ifnone (L_T => R_T) = (0.6531421, 0.6531421);
        ifnone (R_E => R_T) = (0.6257355, 0.6257355);
        if (R_E) (L_F => R_F) = (0.5100880, 0.5100880);
        if (!R_E) (L_F => R_F) = (0.6744455, 0.6744455);
        if (L_F) (R_E => R_F) = (0.4953563, 0.4953563);
        if (!L_F) (R_E => R_F) = (0.6467807, 0.6467807);
        ifnone (L_F => R_F) = (0.6744455, 0.6744455);
        ifnone (R_E => R_F) = (0.6467807, 0.6467807);
        (L_T => L_E) = (0.9066551, 0.6038029);
        (L_F => L_E) = (1.0239570, 0.6693962);
        (R_E => L_E) = (1.0001000, 0.6546039);
        (RESET_B => L_E) = (0.4630908, 0.2418326);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
