// ovt_wchb_lowvar: written by char/verilog.py from ovtempo__tt_085C_1v80.lib. Do not edit.
`timescale 1ns / 1ps
`default_nettype none

primitive ovt_wchb_lowvar_iq_t_udp (IQ_T, L_T, R_E);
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

primitive ovt_wchb_lowvar_iq_f_udp (IQ_F, L_F, R_E);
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
module ovt_wchb_lowvar (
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
    ovt_wchb_lowvar_iq_t_udp state_iq_t (IQ_T, L_T, R_E);
    wire IQ_F;
    ovt_wchb_lowvar_iq_f_udp state_iq_f (IQ_F, L_F, R_E);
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
        if (R_E) (L_T => R_T) = (1.7680520, 1.7680520);
        if (!R_E) (L_T => R_T) = (2.9639370, 2.9639370);
        if (L_T) (R_E => R_T) = (1.7447290, 1.7447290);
        if (!L_T) (R_E => R_T) = (2.5864830, 2.5864830);
        ifnone (L_T => R_T) = (2.9639370, 2.9639370);
        ifnone (R_E => R_T) = (2.5864830, 2.5864830);
        if (R_E) (L_F => R_F) = (1.9094120, 1.9094120);
        if (!R_E) (L_F => R_F) = (3.0153150, 3.0153150);
        if (L_F) (R_E => R_F) = (1.8861240, 1.8861240);
        if (!L_F) (R_E => R_F) = (2.6337090, 2.6337090);
        ifnone (L_F => R_F) = (3.0153150, 3.0153150);
        ifnone (R_E => R_F) = (2.6337090, 2.6337090);
        (L_T => L_E) = (4.3736700, 2.1237470);
        (L_F => L_E) = (5.0710920, 2.3847480);
        (R_E => L_E) = (4.7649160, 2.3610070);
        (RESET_B => L_E) = (2.4060930, 0.4777832);
    endspecify
endmodule
`endcelldefine
`default_nettype wire
