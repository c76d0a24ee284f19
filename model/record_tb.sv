// Model on a light record

`timescale 1ps / 1fs

module record_tb;

  localparam int MAX_POINTS = 200000;
  localparam real STEP_PS = 10.0;

  string parameters;
  string light;
  string record;
  real   amplitude;
  real   offset = 0.0;
  int    code = 20;

  real  light_time[MAX_POINTS];
  real  light_value[MAX_POINTS];
  int   light_points = 0;
  int   next = 0;
  real  iph = 0.0;
  real  tia_out;
  real  ref_out;
  logic decision;
  logic dout;
  logic [4:0] dac;
  int   out;

  photorx_model #(.PARAMETERS("model.params")) dut (
      .iph(iph), .itest(0.0), .offset(offset), .ten(1'b0), .dac(dac),
      .tia_out(tia_out), .ref_out(ref_out), .decision(decision), .dout(dout));

  function automatic real stim_at(input real now);
    int k;
    k = next > 0 ? next - 1 : 0;
    if (k + 1 >= light_points) return light_value[light_points-1];
    if (light_time[k+1] == light_time[k]) return light_value[k+1];
    return light_value[k] + (now - light_time[k]) * (light_value[k+1] - light_value[k])
        / (light_time[k+1] - light_time[k]);
  endfunction

  // Read the light pattern
  initial begin : load
    int  file;
    real moment;
    real value;
    if (!$value$plusargs("light=%s", light)) $fatal(1, "record_tb: no +light=");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "record_tb: no +record=");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "record_tb: no +amplitude=");
    void'($value$plusargs("code=%d", code));
    dac = code[4:0];
    file = $fopen(light, "r");
    if (file == 0) $fatal(1, "record_tb: cannot open %s", light);
    while ($fscanf(file, "%f %f", moment, value) == 2) begin
      if (light_points == MAX_POINTS) $fatal(1, "record_tb: more than %0d light points", MAX_POINTS);
      light_time[light_points] = moment * 1e12;
      light_value[light_points] = value;
      light_points++;
    end
    $fclose(file);
    if (light_points < 2) $fatal(1, "record_tb: %s holds fewer than two points", light);
    out = $fopen(record, "w");
    if (out == 0) $fatal(1, "record_tb: cannot write %s", record);
    $fdisplay(out, "time stim dout");
  end

  // Follow the light, with a row at every corner of the pattern
  initial begin
    #0;
    while (next < light_points) begin
      // Steps below the time precision would never advance
      while (light_time[next] - $realtime > 1e-2) begin
        #(STEP_PS < light_time[next] - $realtime ? STEP_PS : light_time[next] - $realtime);
        iph = amplitude * stim_at($realtime);
      end
      iph = amplitude * light_value[next];
      $fdisplay(out, "%.12e %.6f %0d", $realtime * 1e-12, light_value[next], dout);
      next++;
    end
    $fclose(out);
    $finish;
  end

  // Write each dout edge as a step
  always @(dout) begin
    if ($realtime > 0.0 && next < light_points) begin
      $fdisplay(out, "%.12e %.6f %0d", $realtime * 1e-12, stim_at($realtime), !dout);
      $fdisplay(out, "%.12e %.6f %0d", $realtime * 1e-12, stim_at($realtime), dout);
    end
  end

endmodule
