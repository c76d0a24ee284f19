// Trim search around the model

`timescale 1ps / 1fs

module trim_tb;

  localparam real CLOCK_PS = 100000.0;
  localparam real TEST_CURRENT = 2.5e-6;
  localparam int  TIMEOUT_CLOCKS = 400;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       ten = 1'b1;
  logic [4:0] fuse = 5'd0;
  logic [4:0] dac;
  logic [4:0] trim_code;
  logic       trim_done;
  logic       trim_fail;
  real        offset = 0.0;
  real        tia_out;
  real        ref_out;
  logic       decision;
  logic       dout;

  // The search decides only at its trials' last clocks, so a coarse step serves.
  // Below 7 uA the inner node's time constant is at least 0.9 ns at every corner,
  // well above the step.
  photorx_model #(.PARAMETERS("model.params"), .STEP_PS(250.0)) model (
      .iph(0.0), .itest(TEST_CURRENT), .offset(offset), .ten(ten), .dac(dac),
      .tia_out(tia_out), .ref_out(ref_out), .decision(decision), .dout(dout));

  photorx_trim logic_under_test (
      .clk(clk), .rst_n(rst_n), .start(start), .ten(ten), .cmp(dout), .fuse(fuse),
      .dac(dac), .trim_code(trim_code), .trim_done(trim_done), .trim_fail(trim_fail));

  always #(CLOCK_PS / 2) clk = !clk;

  initial begin : searches
    string cases;
    int    file;
    int    index;
    int    clocks;
    real   value;

    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "trim_tb: no +cases=");
    file = $fopen(cases, "r");
    if (file == 0) $fatal(1, "trim_tb: cannot open %s", cases);
    index = 0;
    while ($fscanf(file, "%f", value) == 1) begin

      // Reset with the new offset, then let the dummy settle
      rst_n = 1'b0;
      start = 1'b0;
      offset = value;
      #(10 * CLOCK_PS);
      @(negedge clk) rst_n = 1'b1;
      repeat (3) @(negedge clk);

      // Start one search and wait for its end
      start = 1'b1;
      repeat (2) @(negedge clk);
      start = 1'b0;
      clocks = 0;
      while (!trim_done && clocks < TIMEOUT_CLOCKS) begin
        @(negedge clk);
        clocks++;
      end
      $display("search = %0d %0d %0d %0d %0d", index, trim_code, trim_done, trim_fail, dac);
      index++;
    end
    $fclose(file);
    $display("searches = %0d", index);
    $finish;
  end

endmodule
