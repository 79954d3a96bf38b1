`timescale 1ns / 1ps

// Real-number model of the macro for chip-level simulation. The code register and its sequencing are
// the synthesisable hll_ctrl itself; the string, the banks and the clamps are the equations below.
//
// When the select lines change at an updating clk edge to code k, each pin leaves the level it is at
// delay after that edge and approaches its new target with the two-pole shape measured on the transistors:
//
//   v(t) = target + (v(t0) - target) * (a * exp(-(t - t0) / tau1) + (1 - a) * exp(-(t - t0) / tau2)),
//   t0 = edge + delay
//
// delay, tau1, tau2 and a belong to the pin (p or n), to the code k and to the direction of the step (up:
// into k from a lower code, so p rises and n falls; down: from a higher code). Until t0 a pin goes on with
// its previous move. A move with no code selected (to the clamp in power-down) takes the shape of the end
// code in the pin's direction, code 15 up or code 0 down: no block run measures the clamp's own settling.
//
// The target is the settled level of the selected tap (level_p, level_n) or, in power-down, the clamped
// level (clamp_p, clamp_n). Each pin carries white noise of noise_uv / sqrt(2) rms, so the differential
// output has noise_uv rms at any instant.
//
// The parameters of one corner are read from +hll_params=FILE, one "name value" line each, as written by
// the model bench (tools/model_bench.py), lines starting with # left out: level_p_K, level_n_K, clamp_p, clamp_n, noise_uv (V and uV), and
// delay_D_P_K, tau1_D_P_K, tau2_D_P_K (ns) and a_D_P_K for D in up and down, P in p and n and K in 0 to 15.
// +hll_seed=N sets the noise seed (default 1), +hll_noise=0 turns the noise off.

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

  localparam integer PARAMETERS = 35 + 4 * 64;

  real level_p [16];
  real level_n [16];
  real clamp_p, clamp_n, noise_uv;

  // shape of a step, index shape_of(pin, up, code)
  real delay_ns [64];
  real tau1_ns [64];
  real tau2_ns [64];
  real share_a [64];

  integer seed = 1;
  integer noise_on = 1;

  logic [15:0] sel;
  logic        str_en, clamp, ready_ctrl;
  logic        unknown = 1'b0;

  // the move of each pin, index 0 for outp and 1 for outn
  real     start [2];
  real     target [2];
  realtime t0 [2];
  real     a [2];
  real     tau1 [2];
  real     tau2 [2];
  integer  epoch = 0;

  function automatic real nan();
    return $bitstoreal(64'h7ff8_0000_0000_0000);
  endfunction

  function automatic integer shape_of(input integer pin, input integer up, input integer code);
    return (2 * pin + (up ? 0 : 1)) * 16 + code;
  endfunction

  // parameters
  initial begin
    string path, line, key, direction, bank;
    real value;
    integer file, count, index, pin, up, code, found;
    string seen [$];
    for (index = 0; index < 16; index++) begin
      level_p[index] = nan();
      level_n[index] = nan();
    end
    for (pin = 0; pin < 2; pin++) begin
      start[pin] = nan();
      target[pin] = nan();
      t0[pin] = 0;
      a[pin] = 1.0;
      tau1[pin] = 1.0;
      tau2[pin] = 1.0;
    end
    if (!$value$plusargs("hll_params=%s", path))
      $fatal(1, "hairlineladder_model: no +hll_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "hairlineladder_model: can't open %s", path);
    while ($fgets(line, file)) begin
      // a line that starts with # is a comment
      if (line.len() == 0 || line[0] == "#" || line == "\n")
        continue;
      count = $sscanf(line, "%s %f", key, value);
      if (count != 2)
        $fatal(1, "hairlineladder_model: %s: expected name and value on every line", path);
      foreach (seen[index])
        if (seen[index] == key)
          $fatal(1, "hairlineladder_model: %s: %s given twice", path, key);
      seen.push_back(key);
      found = 1;
      if ($sscanf(key, "level_p_%d", index) == 1 && index >= 0 && index < 16) level_p[index] = value;
      else if ($sscanf(key, "level_n_%d", index) == 1 && index >= 0 && index < 16) level_n[index] = value;
      else if (key == "clamp_p") clamp_p = value;
      else if (key == "clamp_n") clamp_n = value;
      else if (key == "noise_uv") noise_uv = value;
      else begin
        found = 0;
        for (pin = 0; pin < 2; pin++)
          for (up = 0; up < 2; up++)
            for (code = 0; code < 16; code++) begin
              direction = up ? "up" : "down";
              bank = pin ? "n" : "p";
              index = shape_of(pin, up, code);
              if (key == $sformatf("delay_%s_%s_%0d", direction, bank, code)) begin
                delay_ns[index] = value;
                found = 1;
              end else if (key == $sformatf("tau1_%s_%s_%0d", direction, bank, code)) begin
                tau1_ns[index] = value;
                found = 1;
              end else if (key == $sformatf("tau2_%s_%s_%0d", direction, bank, code)) begin
                tau2_ns[index] = value;
                found = 1;
              end else if (key == $sformatf("a_%s_%s_%0d", direction, bank, code)) begin
                share_a[index] = value;
                found = 1;
              end
            end
      end
      if (!found)
        $fatal(1, "hairlineladder_model: %s: unknown parameter %s", path, key);
    end
    $fclose(file);
    if (seen.size() != PARAMETERS)
      $fatal(1, "hairlineladder_model: %s holds %0d of the %0d parameters", path, seen.size(), PARAMETERS);
    for (index = 0; index < 64; index++)
      if (delay_ns[index] < 0 || tau1_ns[index] <= 0 || tau2_ns[index] <= 0)
        $fatal(1, "hairlineladder_model: %s: a delay is negative or a time constant not positive", path);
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
  function automatic real approach(input integer pin, input realtime now);
    real elapsed;
    if (start[pin] != start[pin] || target[pin] != target[pin])
      return nan();
    elapsed = now - t0[pin];
    return target[pin] + (start[pin] - target[pin]) *
           (a[pin] * $exp(-elapsed / tau1[pin]) + (1.0 - a[pin]) * $exp(-elapsed / tau2[pin]));
  endfunction

  // target of each pin for one switch state, and the selected code (-1 for none)
  // a pin on neither a tap of a live string nor the clamp holds its level, and the clamp on a selected
  // tap gives no defined level
  task automatic targets(input logic [15:0] lines, input logic clamped, input logic string_on,
                         output real pin_p, output real pin_n, output integer selected);
    integer index;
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
      pin_p = approach(0, $realtime);
      pin_n = approach(1, $realtime);
    end
  endtask

  // one pin's move to a switch state, from the delay of its step after the state was set, unless the
  // inputs were lost meanwhile
  task automatic move(input integer pin, input logic [15:0] lines, input logic clamped, input logic string_on,
                      input integer set_in);
    real next_p, next_n, next, now;
    integer code, up, index;
    targets(lines, clamped, string_on, next_p, next_n, code);
    next = pin ? next_n : next_p;
    now = approach(pin, $realtime);
    // a step up in code raises p and lowers n
    up = pin ? next < now : next > now;
    if (code < 0 || code > 15)
      code = up ? 15 : 0;
    index = shape_of(pin, up, code);
    #(delay_ns[index]);
    if (set_in != epoch)
      return;
    targets(lines, clamped, string_on, next_p, next_n, code);
    next = pin ? next_n : next_p;
    start[pin] = approach(pin, $realtime);

    // out of an unknown state the pin starts at its new target
    if (start[pin] != start[pin])
      start[pin] = next;
    target[pin] = next;
    t0[pin] = $realtime;
    a[pin] = share_a[index];
    tau1[pin] = tau1_ns[index];
    tau2[pin] = tau2_ns[index];
  endtask

  // switch change
  always @(sel or clamp or str_en or unknown)
    if (unknown || $isunknown({sel, clamp, str_en})) begin
      epoch++;
      start[0] = nan();
      start[1] = nan();
      target[0] = nan();
      target[1] = nan();
    end else
      fork
        move(0, sel, clamp, str_en, epoch);
        move(1, sel, clamp, str_en, epoch);
      join_none

  // outputs on a fixed time step
  initial begin
    real sigma;
    #0;
    forever begin
      sigma = noise_on ? noise_uv * 1e-6 / $sqrt(2.0) : 0.0;
      outp = approach(0, $realtime) + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      outn = approach(1, $realtime) + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      #(STEP_NS);
    end
  end

endmodule
