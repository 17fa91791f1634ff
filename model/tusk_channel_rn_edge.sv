`timescale 1ns / 1ps

module tusk_channel_rn_edge;
  parameter real STEP_NS = 0.1;
  parameter real RISE_NS = 50.5;
  parameter real FALL_NS = 350.5;
  parameter real STOP_NS = 700.0;

  logic tick = 1'b0;
  logic d = 1'b0;
  real vhs;
  real row;
  string file_name;
  integer table_file;

  tusk_channel_rn #(.STEP_NS(STEP_NS)) channel (.tick(tick), .d(d), .vhs(vhs), .row(row));

  always #(STEP_NS / 2) tick = !tick;

  // one line a tick, in seconds and volts
  always @(posedge tick) $fdisplay(table_file, "%.6e %.9e %0d", $realtime * 1e-9, row, d);

  initial begin
    if (!$value$plusargs("vhs=%f", vhs)) $fatal(1, "no +vhs= given");
    if (!$value$plusargs("table=%s", file_name)) $fatal(1, "no +table= given");
    table_file = $fopen(file_name, "w");
    if (table_file == 0) $fatal(1, "cannot write %s", file_name);
    $fdisplay(table_file, "time v(row) v(d)");

    #(RISE_NS) d = 1'b1;
    #(FALL_NS - RISE_NS - 1.0);
    if (row < 0.99 * vhs) $fatal(1, "row line at %.3f V before the fall, vhs %.3f V", row, vhs);
    #1.0 d = 1'b0;
    #(STOP_NS - FALL_NS - 1.0);
    if (row > 0.01 * vhs) $fatal(1, "row line at %.3f V at the end", row);
    $fclose(table_file);
    $finish;
  end
endmodule
