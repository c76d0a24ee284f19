// Trim logic testbench

`timescale 1ns / 1ps

module photorx_trim_tb;

  localparam real PERIOD = 100.0;
  localparam int SEARCH_CLOCKS = 160;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       ten = 1'b1;
  logic       cmp;
  logic [4:0] fuse = 5'd0;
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

  always #(PERIOD / 2) clk = ~clk;

  // Comparator with two trip codes and a delay
  int   stay_high_max = 20;
  int   go_high_max = 17;
  real  cmp_delay = 250.0;
  logic comparator_state = 1'b1;

  function automatic logic settle(input logic state, input int code, input int high, input int low);
    if (state && code > high) return 1'b0;
    if (!state && code <= low) return 1'b1;
    return state;
  endfunction

  initial cmp = 1'b1;

  always @(dac or stay_high_max or go_high_max) begin
    comparator_state = settle(comparator_state, int'(dac), stay_high_max, go_high_max);
    cmp <= #(cmp_delay) comparator_state;
  end

  // Reference search
  int   base_high = 20;
  int   base_low = 17;
  int   drift = 0;
  bit   late_cmp = 0;
  int   expected_dac[SEARCH_CLOCKS];
  int   expected_code;
  logic expected_fail;

  task automatic predict(input logic state_at_start);
    logic state = state_at_start;
    int results[2];
    int high = base_high;
    int low = base_low;
    for (int pass = 0; pass < 2; pass++) begin
      int partial = 0;
      int preset = pass == 0 ? 0 : 31;
      if (pass == 1) begin
        high += drift;
        low += drift;
        state = settle(state, expected_dac[79], high, low);
      end
      for (int bit_index = 4; bit_index >= 0; bit_index--) begin
        int trial = partial | (1 << bit_index);
        int phase = pass * 10 + (4 - bit_index) * 2;
        for (int k = 0; k < 8; k++) begin
          expected_dac[phase * 8 + k] = preset;
          expected_dac[(phase + 1) * 8 + k] = trial;
        end
        state = settle(state, preset, high, low);
        if (late_cmp && state) partial = trial;
        state = settle(state, trial, high, low);
        if (!late_cmp && state) partial = trial;
      end
      results[pass] = partial;
    end
    expected_code = (results[0] + results[1] + 1) >> 1;
    expected_fail = results[0] == 0 || results[0] == 31 || results[1] == 0 ||
                    results[1] == 31 || results[0] < results[1];
  endtask

  // Failure count and messages
  int failures = 0;
  int messages = 0;

  task automatic fail(input string text);
    failures++;
    if (messages < 20) $display("FAIL at %.1f ns: %s", $realtime, text);
    messages++;
  endtask

  task automatic check_outputs(input string label, input logic [4:0] code, input logic fail_bit);
    if (trim_done !== 1'b1) fail($sformatf("%s: trim_done %b after 160 clocks", label, trim_done));
    if (trim_code !== code) fail($sformatf("%s: trim_code %0d, expected %0d", label, trim_code, code));
    if (trim_fail !== fail_bit) fail($sformatf("%s: trim_fail %b, expected %b", label, trim_fail, fail_bit));
    if (dac !== code) fail($sformatf("%s: dac %0d after the search, expected %0d", label, dac, code));
  endtask

  // Run one search and follow dac on every clock
  logic [31:0] codes_seen = '0;

  task automatic run_search(input string label, input bit hold_start = 0);
    @(negedge clk);
    stay_high_max = base_high;
    go_high_max = base_low;

    @(negedge clk);
    start = 1'b1;
    predict(comparator_state);

    @(negedge clk);
    if (!hold_start) start = 1'b0;
    for (int k = 0; k < SEARCH_CLOCKS; k++) begin
      if (k > 0) @(negedge clk);
      if (dac !== expected_dac[k])
        fail($sformatf("%s: dac %0d at clock %0d, expected %0d", label, dac, k, expected_dac[k]));
      if (trim_done !== 1'b0) fail($sformatf("%s: trim_done high at clock %0d", label, k));

      // Shift both trips before the second search
      if (k == SEARCH_CLOCKS / 2 - 1) begin
        stay_high_max = base_high + drift;
        go_high_max = base_low + drift;
      end
    end

    @(negedge clk);
    check_outputs(label, 5'(expected_code), expected_fail);
    if (trim_done === 1'b1) codes_seen[trim_code] = 1'b1;
  endtask

  task automatic report(input string label, input int baseline);
    $display("%-34s %0d failures", label, failures - baseline);
  endtask

  int baseline;
  realtime launched;

  // Trip codes and drift, then the code and trim_fail that they give
  int cases[6][5] = '{
      '{20, 17, 0, 19, 0},
      '{21, 18, 0, 20, 0},
      '{20, 18, 0, 19, 0},
      '{31, 10, 0, 31, 1},
      '{12, 0, 0, 6, 1},
      '{14, 11, 4, 15, 1}
  };
  int fixed_code;
  logic fixed_fail;

  initial begin
    #(PERIOD * 1.7);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    // Check the idle outputs
    baseline = failures;
    if (trim_done !== 1'b0 || trim_fail !== 1'b0 || trim_code !== 5'd0 || dac !== 5'd0)
      fail("idle outputs after reset");
    report("idle after reset", baseline);

    // Sweep the trip codes past both ends
    baseline = failures;
    for (int high = -1; high <= 32; high++) begin
      for (int low = -1; low <= high; low++) begin
        base_high = high;
        base_low = low;
        run_search($sformatf("trips %0d/%0d", high, low));
      end
    end
    for (int code = 0; code < 32; code++)
      if (!codes_seen[code]) fail($sformatf("code %0d never reached", code));
    report("sweep of trip codes", baseline);

    // Check known answers
    baseline = failures;
    begin
      foreach (cases[i]) begin
        base_high = cases[i][0];
        base_low = cases[i][1];
        drift = cases[i][2];
        run_search($sformatf("known %0d/%0d", base_high, base_low));
        check_outputs($sformatf("known answer %0d/%0d drift %0d", base_high, base_low, drift),
                      5'(cases[i][3]), 1'(cases[i][4]));
      end
    end
    drift = 0;
    report("known answers", baseline);

    // Drift the trips between the two searches
    baseline = failures;
    for (int high = 4; high <= 28; high += 12) begin
      for (drift = -6; drift <= 6; drift++) begin
        base_high = high;
        base_low = high - 2;
        run_search($sformatf("trips %0d/%0d drift %0d", base_high, base_low, drift));
      end
    end
    drift = 0;
    report("drift between searches", baseline);

    // Move the comparator edge to either side of a clock edge
    baseline = failures;
    base_high = 20;
    base_low = 17;
    for (int k = 1; k <= 6; k++) begin
      for (int side = -1; side <= 1; side += 2) begin
        if (k == 6 && side == 1) continue;
        cmp_delay = k * PERIOD + side * 0.001;
        run_search($sformatf("cmp delay %.3f ns", cmp_delay));
      end
    end

    // Miss a comparator that settles after the sixth clock of a trial
    late_cmp = 1;
    cmp_delay = 6 * PERIOD + 0.001;
    run_search("cmp after the sixth clock");
    late_cmp = 0;
    cmp_delay = 250.0;
    report("cmp near a clock edge", baseline);

    // Hold start high past the end
    baseline = failures;
    base_high = 22;
    base_low = 19;
    run_search("start held", 1);
    repeat (400) begin
      @(negedge clk);
      if (trim_done !== 1'b1 || dac !== 5'd21) begin
        fail("a start held high ran a second search");
        break;
      end
    end
    start = 1'b0;

    // Ignore a start raised again during a search
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (40) @(negedge clk);
    start = 1'b1;
    @(posedge trim_done);
    repeat (200) begin
      @(negedge clk);
      if (trim_done !== 1'b1) begin
        fail("a start raised during a search ran a second search");
        break;
      end
    end
    start = 1'b0;

    base_high = 12;
    base_low = 9;
    run_search("start after release");
    report("start held high", baseline);

    // Switch dac between search code and fuse
    baseline = failures;
    fixed_code = trim_code;
    for (int value = 0; value < 32; value++) begin
      fuse = 5'(value);
      ten = 1'b0;
      #1;
      if (dac !== fuse) fail($sformatf("dac %0d with ten low, fuse %0d", dac, fuse));
      ten = 1'b1;
      #1;
      if (dac !== 5'(fixed_code)) fail($sformatf("dac %0d with ten high, code %0d", dac, fixed_code));
    end
    report("dac multiplexer", baseline);

    // Pass the fuses through while idle in mission mode
    baseline = failures;
    ten = 1'b0;
    start = 1'b1;
    for (int value = 31; value >= 0; value--) begin
      @(negedge clk);
      fuse = 5'(value);
      @(negedge clk);
      if (dac !== fuse) fail($sformatf("dac %0d with fuse %0d in mission mode", dac, fuse));
      if (trim_code !== 5'(fixed_code) || trim_done !== 1'b1)
        fail("start with ten low changed the result");
    end
    start = 1'b0;
    ten = 1'b1;
    report("fuse passthrough", baseline);

    // Reset in the middle of a search
    baseline = failures;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (87) @(negedge clk);
    #13.7 rst_n = 1'b0;
    #0.5;
    if (trim_done !== 1'b0 || trim_fail !== 1'b0 || trim_code !== 5'd0 || dac !== 5'd0)
      fail("outputs not cleared while reset is asserted");
    #(PERIOD * 2.3);
    rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk);
      if (dac !== 5'd0 || trim_done !== 1'b0) begin
        fail("a search ran after reset without a start");
        break;
      end
    end
    run_search("search after reset");

    // Start a search from a start held through reset
    start = 1'b1;
    rst_n = 1'b0;
    #(PERIOD * 2.3);
    predict(comparator_state);
    rst_n = 1'b1;
    fork
      @(posedge trim_done);
      repeat (SEARCH_CLOCKS + 10) @(negedge clk);
    join_any
    disable fork;
    @(negedge clk);
    start = 1'b0;
    check_outputs("start held through reset", 5'(expected_code), expected_fail);
    report("reset during a search", baseline);

    // Leave trim mode during a search
    baseline = failures;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (50) @(negedge clk);
    ten = 1'b0;
    fuse = 5'd13;
    repeat (200) begin
      @(negedge clk);
      if (trim_done !== 1'b0 || dac !== 5'd13) begin
        fail("a search went on with ten low");
        break;
      end
    end
    ten = 1'b1;
    run_search("search after leaving trim mode");
    report("ten low during a search", baseline);

    // Check the length against the timer
    baseline = failures;
    @(negedge clk);
    start = 1'b1;
    @(posedge clk);
    launched = $realtime;
    @(negedge clk);
    start = 1'b0;
    @(posedge trim_done);
    if ($realtime - launched != SEARCH_CLOCKS * PERIOD)
      fail($sformatf("search took %.1f ns", $realtime - launched));
    report("search length", baseline);

    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung bench
  initial begin
    #(PERIOD * 600000);
    $display("bench did not finish");
    $fatal(1);
  end

endmodule
