// Four tokens through two ovt_wchb stages, from an all-x start through reset
`timescale 1ns / 1ps

module wchb_pair_tb;
    reg reset_b, in_t, in_f, out_e;
    wire in_e, out_t, out_f;
    reg [3:0] tokens;
    integer index;
`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
`endif

    wchb_pair dut (
`ifdef USE_POWER_PINS
        .VPWR(vpwr), .VGND(vgnd),
`endif
        .reset_b(reset_b), .in_t(in_t), .in_f(in_f), .in_e(in_e),
        .out_t(out_t), .out_f(out_f), .out_e(out_e));

    // The receiver is empty-enabled like a third stage, and held low by the reset as its
    // L_E would be.
    always @(out_t, out_f, reset_b) #1 out_e = reset_b & !(out_t | out_f);

    always @(posedge out_t) if (reset_b === 1'b1) $display("token 1");
    always @(posedge out_f) if (reset_b === 1'b1) $display("token 0");

    initial begin
        tokens = 4'b1101;
        reset_b = 1'bx;
        in_t = 1'bx;
        in_f = 1'bx;
        #5 reset_b = 1'b0;
        in_t = 1'b0;
        in_f = 1'b0;
        #45 $display("reset %b%b %b", out_t, out_f, in_e);
        reset_b = 1'b1;
        for (index = 3; index >= 0; index = index - 1) begin
            wait (in_e === 1'b1);
            #1 if (tokens[index]) in_t = 1'b1; else in_f = 1'b1;
            wait (in_e === 1'b0);
            #1 in_t = 1'b0;
            in_f = 1'b0;
        end
        #100 $display("end");
        $finish;
    end
endmodule
