// Both STRs of the ring macro from an all-x start, through reset and 20 output periods
`timescale 1ns / 1ps

module str_tb;
    reg reset_b;
    wire ref_out, lowvar_out;
    integer ref_edges, lowvar_edges;
`ifdef USE_POWER_PINS
    supply1 vpwr;
    supply0 vgnd;
`endif

    ovtempo_rings dut (
`ifdef USE_POWER_PINS
        .VPWR(vpwr),
        .VGND(vgnd),
`endif
        .pipe_ref_req_in(1'b0), .pipe_ref_ack_in(1'b0),
        .pipe_lowvar_req_in(1'b0), .pipe_lowvar_ack_in(1'b0),
        .rpipe_ref_req_in(1'b0), .rpipe_ref_ack_in(1'b0), .rpipe_ref_reset_b(reset_b),
        .rpipe_lowvar_req_in(1'b0), .rpipe_lowvar_ack_in(1'b0), .rpipe_lowvar_reset_b(reset_b),
        .str_ref_reset_b(reset_b), .str_ref_out(ref_out),
        .str_lowvar_reset_b(reset_b), .str_lowvar_out(lowvar_out),
        .kit_ring_en(1'b0), .kit_dlygate_in(1'b0), .kit_chain_in(1'b0)
    );

    // stage outputs, last stage first
    wire [5:0] ref_stages = {dut.str_ref_y5, dut.str_ref_y4, dut.str_ref_y3,
                             dut.str_ref_y2, dut.str_ref_y1, dut.str_ref_y0};
    wire [5:0] lowvar_stages = {dut.str_lowvar_y5, dut.str_lowvar_y4, dut.str_lowvar_y3,
                                dut.str_lowvar_y2, dut.str_lowvar_y1, dut.str_lowvar_y0};

    initial begin
        ref_edges = 0;
        lowvar_edges = 0;
        reset_b = 1'bx;
        #5 reset_b = 1'b0;
        #45 $display("state str_ref release %.3f %b", $realtime, ref_stages);
        $display("state str_lowvar release %.3f %b", $realtime, lowvar_stages);
        reset_b = 1'b1;
        #500 $display("end %.3f", $realtime);
        $finish;
    end

    // The state is read 1 ps after the output edge, once the edge has reached the stage bus.
    always @(posedge ref_out) if (reset_b === 1'b1) begin
        ref_edges = ref_edges + 1;
        $display("edge str_ref %.3f", $realtime);
        if (ref_edges == 20) #0.001 $display("state str_ref cycles %.3f %b", $realtime, ref_stages);
    end

    always @(posedge lowvar_out) if (reset_b === 1'b1) begin
        lowvar_edges = lowvar_edges + 1;
        $display("edge str_lowvar %.3f", $realtime);
        if (lowvar_edges == 20) #0.001 $display("state str_lowvar cycles %.3f %b", $realtime, lowvar_stages);
    end
endmodule
