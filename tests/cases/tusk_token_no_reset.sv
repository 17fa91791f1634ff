module tusk_token (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dir,
    input  logic       tok,
    input  logic       tok_rev,
    input  logic [3:0] pol,
    input  logic [3:0] wid,
    output logic [3:0] d,
    output logic       tok_out,
    output logic       tok_rev_out
);

    logic [3:0] sel;

    // no reset, so the register powers up unknown
    always_ff @(negedge clk) begin
        if (dir)
            sel <= {tok_rev, sel[3:1]};
        else
            sel <= {sel[2:0], tok};
    end

    assign tok_out     = sel[3];
    assign tok_rev_out = sel[0];

    assign d = pol ^ (sel & wid);

endmodule
