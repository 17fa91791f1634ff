`timescale 1ns / 1ps

// drive of the model with unknown, short and held levels on d, against
// a parameter set with a 4 ns rising delay and a 6 ns falling delay
module model_hold;
  logic tick = 1'b0;
  logic d = 1'bx;
  real row;

  tusk_channel_rn channel (.tick(tick), .d(d), .vhs(3.0), .row(row));

  always #0.05 tick = !tick;

  initial begin
    #50;
    if (row != 0.0) $fatal(1, "row line at %.3f V with d unknown", row);

    d = 1'b0;
    #10 d = 1'b1;
    #3.5 d = 1'b0;
    #20;
    if (row != 0.0) $fatal(1, "a 3.5 ns pulse reached the row line (%.3f V)", row);

    d = 1'b1;
    #3.8;
    if (row != 0.0) $fatal(1, "row line moved %.3f V before the rising delay", row);
    #0.6;
    if (row <= 0.0) $fatal(1, "row line still at 0 V after the rising delay");
    #100;
    if (row < 2.97) $fatal(1, "row line at %.3f V after 100 ns high", row);

    d = 1'bx;
    #100;
    if (row < 2.97) $fatal(1, "row line left vhs with d unknown (%.3f V)", row);

    d = 1'b0;
    #5.8;
    if (row < 2.97) $fatal(1, "row line fell to %.3f V before the falling delay", row);
    #100;
    if (row > 0.03) $fatal(1, "row line at %.3f V after 100 ns low", row);
    $display("model_hold passed");
    $finish;
  end
endmodule
