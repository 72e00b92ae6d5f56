// Reset test of the trim search, counting unknown output bits from power-up.
`timescale 1ns / 1ps
module addro_search_reset_tb;

  localparam int LOW_PERIODS = 10;    // REFCLK periods with EN low, from power-up and again later
  localparam int HIGH_PERIODS = 400;  // REFCLK periods with EN high, past the end of the search

  logic       refclk = 1'b0;
  logic       div8 = 1'b0;
  logic       en = 1'b0;
  logic       test_force = 1'b1;
  logic [4:0] trim = 5'b10110;
  logic [4:0] code;
  logic       trim_done;

  int unknown = 0;
  int edges = 0;
  int finished = 0;

  addro_search dut (.*);

  // CLOCKS
  always #10 refclk = ~refclk;
  always #2.1 div8 = ~div8;

  // OUTPUT CHECK
  // Each REFCLK edge is checked as it arrives and again 1 ns later, after the flops have moved.
  task automatic sample();
    foreach (code[i]) if (code[i] !== 1'b0 && code[i] !== 1'b1) unknown++;
    if (trim_done !== 1'b0 && trim_done !== 1'b1) unknown++;
  endtask

  always @(refclk) begin
    edges++;
    sample();
    #1 sample();
  end

  // SEQUENCE
  // EN falls a second time once the search has ended, while the clocks are gated.
  initial begin
    repeat (2) begin
      repeat (LOW_PERIODS) @(posedge refclk);
      #7 en = 1'b1;
      repeat (HIGH_PERIODS) @(posedge refclk);
      #2;
      finished += trim_done === 1'b1;
      #5 en = 1'b0;
    end
    $display("searches finished = %0d", finished);
    $display("checked edges = %0d", edges);
    $display("unknown output bits = %0d", unknown);
    $finish;
  end

endmodule
