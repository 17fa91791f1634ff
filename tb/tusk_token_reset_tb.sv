`timescale 1ns / 1ps

module tusk_token_reset_tb;

    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       dir = 1'b0;
    logic       tok = 1'b0;
    logic       tok_rev = 1'b0;
    logic [3:0] pol = 4'b0000;
    logic [3:0] wid = 4'b0000;
    logic [3:0] d;
    logic       tok_out;
    logic       tok_rev_out;

    int unknown_outputs = 0;
    int samples = 0;

    tusk_token dut (.*);

    task automatic sample(input string moment);
        logic [5:0] outputs;
        outputs = {tok_rev_out, tok_out, d};
        samples++;
        foreach (outputs[i])
            if ($isunknown(outputs[i]))
                unknown_outputs++;
        if ($isunknown(outputs))
            $display("unknown output %s: d = %b, tok_out = %b, tok_rev_out = %b (pol %b, wid %b)",
                     moment, d, tok_out, tok_rev_out, pol, wid);
    endtask

    initial begin
        // the register powers up unknown, then reset is asserted
        #5 rst_n = 1'b0;
        #20;
        for (int pattern = 0; pattern < 16; pattern++) begin
            pol = pattern[3:0];
            wid = ~pattern[3:0];
            #10 sample("during reset");
        end

        pol = 4'b0101;
        wid = 4'b1111;
        #10 rst_n = 1'b1;
        #20 sample("after reset is released");

        // clocks with no token, in both directions
        for (int edge_count = 0; edge_count < 6; edge_count++) begin
            dir = edge_count[0];
            #50 clk = 1'b0;
            #20 sample("on a clock without a token");
            #30 clk = 1'b1;
        end

        $display("reset samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
