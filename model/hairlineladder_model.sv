`timescale 1ns / 1ps

// Real-number model of the macro for chip-level simulation. The code register and its sequencing are
// the synthesisable hll_ctrl itself; the string, the banks and the clamps are the equations below.
//
// Each output approaches its target exponentially, with one time constant for a rising and one for a
// falling pin, starting delay_ns after the updating clk edge:
//
//   v(t) = target + (v(t0) - target) * exp(-(t - t0) / tau),   t0 = edge + delay_ns
//
// The target is the settled level of the selected tap (level_p, level_n) or, in power-down, the
// clamped level (clamp_p, clamp_n). Each pin carries white noise of noise_uv / sqrt(2) rms, so the
// differential output has noise_uv rms at any instant.
//
// The parameters of one corner are read from +hll_params=FILE, one "name value" line each, as written by
// the model bench (tools/model_bench.py). +hll_seed=N sets the noise seed (default 1), +hll_noise=0
// turns the noise off.

module hairlineladder_model #(
  parameter real STEP_NS = 0.01
) (
  input  logic       clk,
  input  logic       pd,
  input  logic [3:0] code,
  output real        outp,
  output real        outn,
  output logic       ready
);

  real level_p [16];
  real level_n [16];
  real clamp_p, clamp_n;
  real delay_ns, tau_rise_ns, tau_fall_ns, noise_uv;
  integer seed = 1;
  integer noise_on = 1;

  logic [15:0] sel;
  logic        str_en, clamp, ready_ctrl;
  logic        unknown = 1'b0;

  real start_p, start_n, target_p, target_n;
  realtime since = 0;
  integer epoch = 0;

  function automatic real nan();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  // parameters
  initial begin
    string path, key;
    real value;
    integer file, count, index;
    string seen [$];
    for (index = 0; index < 16; index++) begin
      level_p[index] = nan();
      level_n[index] = nan();
    end
    start_p = nan();
    start_n = nan();
    target_p = nan();
    target_n = nan();
    if (!$value$plusargs("hll_params=%s", path))
      $fatal(1, "hairlineladder_model: no +hll_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "hairlineladder_model: can't open %s", path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", key, value);
      if (count != 2)
        $fatal(1, "hairlineladder_model: %s: expected name and value on every line", path);
      foreach (seen[index])
        if (seen[index] == key)
          $fatal(1, "hairlineladder_model: %s: %s given twice", path, key);
      seen.push_back(key);
      if ($sscanf(key, "level_p_%d", index) == 1 && index >= 0 && index < 16) level_p[index] = value;
      else if ($sscanf(key, "level_n_%d", index) == 1 && index >= 0 && index < 16) level_n[index] = value;
      else if (key == "clamp_p") clamp_p = value;
      else if (key == "clamp_n") clamp_n = value;
      else if (key == "delay_ns") delay_ns = value;
      else if (key == "tau_rise_ns") tau_rise_ns = value;
      else if (key == "tau_fall_ns") tau_fall_ns = value;
      else if (key == "noise_uv") noise_uv = value;
      else $fatal(1, "hairlineladder_model: %s: unknown parameter %s", path, key);
    end
    $fclose(file);
    if (seen.size() != 38)
      $fatal(1, "hairlineladder_model: %s holds %0d of the 38 parameters", path, seen.size());
    void'($value$plusargs("hll_seed=%d", seed));
    void'($value$plusargs("hll_noise=%d", noise_on));
  end

  // code register and sequencing
  hll_ctrl ctrl (
    .clk   (clk),
    .pd    (pd),
    .code  (code),
    .sel   (sel),
    .str_en(str_en),
    .clamp (clamp),
    .ready (ready_ctrl)
  );

  // unknown inputs
  // code is ignored in power-down, so an unknown code counts only while pd is low
  always @(posedge clk or negedge clk)
    if ($isunknown({clk, pd}) || (pd === 1'b0 && $isunknown(code)))
      unknown = 1'b1;

  always @(clk)
    if ($isunknown(clk))
      unknown = 1'b1;

  always @(pd)
    if (pd === 1'b1)
      unknown = 1'b0;

  assign ready = unknown ? 1'bx : ready_ctrl;

  // present value of one pin
  function automatic real approach(real start, real target, realtime elapsed);
    real tau;
    if (start != start || target != target)
      return nan();
    tau = target > start ? tau_rise_ns : tau_fall_ns;
    return target + (start - target) * $exp(-elapsed / tau);
  endfunction

  // target of each pin for one switch state
  // a pin on neither a tap of a live string nor the clamp holds its level, and the clamp on a selected
  // tap gives no defined level
  task automatic targets(input logic [15:0] lines, input logic clamped, input logic string_on,
                         output real pin_p, output real pin_n);
    integer index, selected;
    selected = -1;
    pin_p = nan();
    pin_n = nan();
    if ($isunknown({lines, clamped, string_on}))
      return;
    for (index = 0; index < 16; index++)
      if (lines[index])
        selected = selected < 0 ? index : 16;
    if (selected > 15)
      return;
    if (selected >= 0 && !clamped && string_on) begin
      pin_p = level_p[selected];
      pin_n = level_n[selected];
    end else if (selected < 0 && clamped) begin
      pin_p = clamp_p;
      pin_n = clamp_n;
    end else if (!clamped) begin
      pin_p = approach(start_p, target_p, $realtime - since);
      pin_n = approach(start_n, target_n, $realtime - since);
    end
  endtask

  // move to a switch state delay_ns after it was set, unless the inputs were lost meanwhile
  task automatic settle_to(input logic [15:0] lines, input logic clamped, input logic string_on, input integer set_in);
    real next_p, next_n;
    #(delay_ns);
    if (set_in != epoch)
      return;
    targets(lines, clamped, string_on, next_p, next_n);
    start_p = approach(start_p, target_p, $realtime - since);
    start_n = approach(start_n, target_n, $realtime - since);

    // out of an unknown state the pins start at their new targets
    if (start_p != start_p) start_p = next_p;
    if (start_n != start_n) start_n = next_n;
    target_p = next_p;
    target_n = next_n;
    since = $realtime;
  endtask

  // switch change
  always @(sel or clamp or str_en or unknown)
    if (unknown || $isunknown({sel, clamp, str_en})) begin
      epoch++;
      start_p = nan();
      start_n = nan();
      target_p = nan();
      target_n = nan();
      since = $realtime;
    end else
      fork
        settle_to(sel, clamp, str_en, epoch);
      join_none

  // outputs on a fixed time step
  initial begin
    real sigma;
    #0;
    forever begin
      sigma = noise_on ? noise_uv * 1e-6 / $sqrt(2.0) : 0.0;
      outp = approach(start_p, target_p, $realtime - since) + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      outn = approach(start_n, target_n, $realtime - since) + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      #(STEP_NS);
    end
  end

endmodule
