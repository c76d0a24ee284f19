// Trim logic reset test

`timescale 1ns / 1ps

module photorx_trim_reset_tb;

  localparam real PERIOD = 100.0;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       ten = 1'b1;
  logic       cmp = 1'bx;
  logic [4:0] fuse = 5'b10110;
  logic [4:0] dac;
  logic [4:0] trim_code;
  logic       trim_done;
  logic       trim_fail;

  photorx_trim dut (
      .clk,
      .rst_n,
      .start,
      .ten,
      .cmp,
      .fuse,
      .dac,
      .trim_code,
      .trim_done,
      .trim_fail
  );

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  int unknown_outputs = 0;
  int checks = 0;

  // Count unknown or floating output bits
  task automatic check(input string label);
    logic [11:0] outputs = {dac, trim_code, trim_done, trim_fail};
    int unknown = 0;
    for (int i = 0; i < 12; i++) if ($isunknown(outputs[i])) unknown++;
    if (unknown > 0)
      $display("FAIL at %.1f ns: %s: %0d unknown bits (dac %b, trim_code %b, done %b, fail %b)",
               $realtime, label, unknown, dac, trim_code, trim_done, trim_fail);
    unknown_outputs += unknown;
    checks++;
  endtask

  initial begin
    // Assert reset before the first clock
    #1 rst_n = 1'b0;
    #1;
    check("reset, no clock, ten high");
    ten = 1'b0;
    #1;
    check("reset, no clock, ten low");
    ten = 1'b1;
    $display("reset without a clock: %0d unknown bits", unknown_outputs);

    // Clock through reset with an unknown comparator
    clock_on = 1'b1;
    repeat (5) begin
      @(negedge clk);
      check("reset, clock running");
    end
    $display("reset with a clock: %0d unknown bits", unknown_outputs);

    // Release between clock edges
    #(PERIOD * 0.3) rst_n = 1'b1;
    repeat (40) begin
      @(negedge clk);
      check("after release, ten high");
    end
    ten = 1'b0;
    repeat (5) begin
      @(negedge clk);
      check("after release, ten low");
    end
    ten = 1'b1;
    $display("after release: %0d unknown bits", unknown_outputs);

    // Reset again in the middle of a search with an unknown comparator
    @(negedge clk);
    start = 1'b1;
    repeat (30) @(negedge clk);
    start = 1'b0;
    #(PERIOD * 0.2) rst_n = 1'b0;
    #1;
    check("reset during a search");
    #(PERIOD * 2.1) rst_n = 1'b1;
    repeat (20) begin
      @(negedge clk);
      check("after a reset during a search");
    end
    $display("reset during a search: %0d unknown bits", unknown_outputs);

    $display("%0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
