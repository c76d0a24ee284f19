// dalen-photorx real-number model

`timescale 1ps / 1fs

module photorx_model #(
    parameter string PARAMETERS = "model.params",
    parameter real STEP_PS = 10.0
) (
    input  real        iph,
    input  real        itest,
    input  real        offset,
    input  logic       ten,
    input  logic [4:0] dac,
    output real        tia_out,
    output real        ref_out,
    output logic       decision,
    output logic       dout
);

  localparam int MAX_POINTS = 1024;

  // Compression curve, tia_out against photocurrent
  real curve_current[MAX_POINTS];
  real curve_voltage[MAX_POINTS];
  int  curve_points = 0;

  // Fitted parameters
  real capacitance;
  real output_pole;
  real fall_slew;
  real lsb;
  real dummy_offset;
  real trip_rise;
  real trip_fall;
  real cmp_delay_rise;
  real cmp_delay_fall;
  real cmp_tau_rise;
  real cmp_tau_fall;
  real cmp_knee_rise;
  real cmp_knee_fall;
  real buffer_rise;
  real buffer_fall;

  // Read the parameter file
  initial begin : load
    int    file;
    int    count;
    string key;
    string line;
    real   first;
    real   second;

    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "photorx_model: cannot open %s", PARAMETERS);
    while ($fgets(line, file) != 0) begin
      // Scan a curve line apart from the others, because Verilator's $sscanf
      // returns -1 when a line ends before the last conversion
      count = $sscanf(line, "%s %f", key, first);
      if (count <= 0 || key[0] == "#") continue;
      if (key == "curve") count = $sscanf(line, "%s %f %f", key, first, second);
      if (key == "curve" && count == 3) begin
        if (curve_points == MAX_POINTS) $fatal(1, "photorx_model: more than %0d curve points", MAX_POINTS);
        curve_current[curve_points] = first;
        curve_voltage[curve_points] = second;
        curve_points++;
      end
      else if (count != 2) $fatal(1, "photorx_model: unreadable line in %s: %s", PARAMETERS, line);
      else if (key == "capacitance_f") capacitance = first;
      else if (key == "output_pole_s") output_pole = first * 1e12;
      else if (key == "fall_slew_v_per_s") fall_slew = first * 1e-12;
      else if (key == "lsb_a") lsb = first;
      else if (key == "dummy_offset_a") dummy_offset = first;
      else if (key == "trip_rise_v") trip_rise = first;
      else if (key == "trip_fall_v") trip_fall = first;
      else if (key == "cmp_delay_rise_s") cmp_delay_rise = first * 1e12;
      else if (key == "cmp_delay_fall_s") cmp_delay_fall = first * 1e12;
      else if (key == "cmp_tau_rise_s") cmp_tau_rise = first * 1e12;
      else if (key == "cmp_tau_fall_s") cmp_tau_fall = first * 1e12;
      else if (key == "cmp_knee_rise_v") cmp_knee_rise = first;
      else if (key == "cmp_knee_fall_v") cmp_knee_fall = first;
      else if (key == "buffer_rise_s") buffer_rise = first * 1e12;
      else if (key == "buffer_fall_s") buffer_fall = first * 1e12;
      else $fatal(1, "photorx_model: unknown parameter %s in %s", key, PARAMETERS);
    end
    $fclose(file);
    if (curve_points < 3) $fatal(1, "photorx_model: %s holds fewer than three curve points", PARAMETERS);
    if (!(capacitance > 0.0)) $fatal(1, "photorx_model: %s gives no capacitance", PARAMETERS);
    if (!(output_pole > 0.0)) $fatal(1, "photorx_model: %s gives no output pole", PARAMETERS);
    if (!(fall_slew > 0.0)) $fatal(1, "photorx_model: %s gives no falling slew rate", PARAMETERS);
    for (int k = 1; k < curve_points; k++)
      if (!(curve_current[k] > curve_current[k-1] && curve_voltage[k] > curve_voltage[k-1]))
        $fatal(1, "photorx_model: the curve in %s does not rise at point %0d", PARAMETERS, k);
  end

  // Static curve V = f(I), straight beyond its ends
  function automatic real compress(input real current);
    int k;
    k = 0;
    while (k < curve_points - 2 && current > curve_current[k+1]) k++;
    return curve_voltage[k] + (current - curve_current[k]) * slope(k);
  endfunction

  function automatic real slope(input int k);
    return (curve_voltage[k+1] - curve_voltage[k]) / (curve_current[k+1] - curve_current[k]);
  endfunction

  // Walk from the last segment, since the output moves little in a step
  function automatic int segment(input real voltage, input int last);
    int k;
    k = last;
    while (k < curve_points - 2 && voltage > curve_voltage[k+1]) k++;
    while (k > 0 && voltage < curve_voltage[k]) k--;
    return k;
  endfunction

  // Inverse of the curve within segment k
  function automatic real conductance_current(input real voltage, input int k);
    return curve_current[k] + (voltage - curve_voltage[k]) / slope(k);
  endfunction

  // Step the inner node, falling no faster than the output stage can sink
  function automatic real charge(input real node, input real current, input real voltage, input int k);
    real change;
    change = (current - conductance_current(voltage, k)) * STEP_PS * 1e-12 / capacitance;
    return node + (change > -fall_slew * STEP_PS ? change : -fall_slew * STEP_PS);
  endfunction

  function automatic real later(input real delay);
    return delay > 0.0 ? delay : 0.0;
  endfunction

  real main_current;
  real dummy_current;
  real main_node;
  real dummy_node;
  real overdrive;
  real growth;
  real tau;
  real knee;
  real late;
  real delay;
  int main_segment = 0;
  int dummy_segment = 0;
  logic started = 1'b0;

  assign main_current = iph + (ten ? itest : 0.0);
  assign dummy_current = dummy_offset + dac * lsb + offset;

  // Start both amplifiers settled and the comparator on its side
  initial begin
    #0;
    tia_out = compress(main_current);
    ref_out = compress(dummy_current);
    main_node = tia_out;
    dummy_node = ref_out;
    decision = tia_out - ref_out > 0.5 * (trip_rise + trip_fall);
    dout = decision;
    growth = 0.0;
    started = 1'b1;
  end

  always begin
    #(STEP_PS);
    if (started) begin

      // Integrate both amplifiers
      main_segment = segment(tia_out, main_segment);
      dummy_segment = segment(ref_out, dummy_segment);
      main_node = charge(main_node, main_current, tia_out, main_segment);
      dummy_node = charge(dummy_node, dummy_current, ref_out, dummy_segment);

      // Follow through the output pole
      tia_out = main_node + (tia_out - main_node) * $exp(-STEP_PS / output_pole);
      ref_out = dummy_node + (ref_out - dummy_node) * $exp(-STEP_PS / output_pole);

      // Regenerate from the overdrive beyond the trip point ahead
      overdrive = decision ? trip_fall - (tia_out - ref_out) : (tia_out - ref_out) - trip_rise;
      tau = decision ? cmp_tau_fall : cmp_tau_rise;
      knee = decision ? cmp_knee_fall : cmp_knee_rise;
      if (overdrive > 0.0) begin
        late = growth;
        growth = (growth + overdrive) * $exp(STEP_PS / tau) - overdrive;
        if (growth >= knee) begin
          late = STEP_PS - tau * $ln((knee + overdrive) / (late + overdrive));
          decision = !decision;
          growth = 0.0;
          // Assign dout once, because Verilator gave both edges the rising delay
          // when each branch of an if held its own delayed assignment
          delay = later(decision ? cmp_delay_rise + buffer_rise - late : cmp_delay_fall + buffer_fall - late);
          dout <= #(delay) decision;
        end
      end else begin
        growth = 0.0;
      end
    end
  end

endmodule
