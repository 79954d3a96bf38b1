`define HARNESS_MODEL
`include "harness.svh"

// pin levels: tap k at 0.4 + k / 16 V, outp on tap k, outn on tap 16 - k, both clamped to vmid
localparam real CLAMP_LEVEL = 0.9;

// A reading may be off its level by the settling row's 0.25 mV plus 6 sigma of the noise that the model adds,
// noise_uv / sqrt(2) on each pin and noise_uv across both. Neighbouring codes are 62.5 mV apart on each pin,
// so a wrong or late code still lands far outside.
localparam real NOISE_UV = 125.0;
localparam real PIN_TOLERANCE = 0.25e-3 + 6.0 * NOISE_UV * 1e-6 / 1.41421356;
localparam real DIFF_TOLERANCE = 0.25e-3 + 6.0 * NOISE_UV * 1e-6;

int readings = 0;
int lost_outputs = 0;
bit lost_bad = 1'b0;
bit stream = 1'b0;
int sequence_codes[$];
int position = 0;

function automatic real tap(input int index);
  return 0.4 + 0.0625 * index;
endfunction

// false for NaN as well
function automatic bit near(input real error, input real tolerance);
  return error <= tolerance && error >= -tolerance;
endfunction

function automatic bit is_nan(input real value);
  return value != value;
endfunction

task automatic check_level(input real level_p, input real level_n, input string name);
  readings++;
  if (!near(outp - level_p, PIN_TOLERANCE) || !near(outn - level_n, PIN_TOLERANCE) ||
      !near((outp - outn) - (level_p - level_n), DIFF_TOLERANCE)) begin
    failures++;
    $display("FAIL %s at %0.3f ns: outp=%.6f outn=%.6f, expected %.6f %.6f", name, $realtime, outp, outn,
             level_p, level_n);
  end
endtask

task automatic check_code(input logic [3:0] value, input string name);
  check_level(tap(value), tap(16 - value), $sformatf("%s, code %0d", name, value));
endtask

// code list: every ordered pair of different codes, with no code repeated on the next edge
function automatic void build_sequence();
  sequence_codes = {0};
  for (int low = 0; low < 16; low++) begin
    if (sequence_codes[$] != low)
      sequence_codes.push_back(low);
    for (int high = low + 1; high < 16; high++) begin
      sequence_codes.push_back(high);
      sequence_codes.push_back(low);
    end
  end
endfunction

function automatic logic [3:0] next_code();
  int value;
  do begin
    value = sequence_codes[position % sequence_codes.size()];
    position++;
  end while (value == code);
  return value;
endfunction

// codes launched on the falling edge
always @(negedge clk)
  if (stream)
    code = next_code();

// macro outputs unknown or NaN once the device has had a clean reset, each episode counted once
always #0.01 if (watch) begin
  if ((is_nan(outp) || is_nan(outn) || $isunknown(ready)) && !lost_bad) begin
    lost_outputs++;
    $display("FAIL unknown output at %0.3f ns: outp=%f outn=%f ready=%b", $realtime, outp, outn, ready);
  end
  lost_bad = is_nan(outp) || is_nan(outn) || $isunknown(ready);
end

// power-down launched on a falling edge after code `from` was loaded, held over `periods` rising edges and
// released `phase` ns after the next one
task automatic power_cycle(input logic [3:0] from, input real phase, input int periods = 2);
  stream = 1'b0;
  @(negedge clk) code = from;
  @(posedge clk);
  #(PERIOD / 2) pd = 1'b1;
  repeat (periods) begin
    @(posedge clk);
    stream = 1'b1;
    #SAMPLE check(sel === '0 && str_en === 1'b0 && clamp === 1'b1 && ready === 1'b0, "power-down state");
    #(READ - SAMPLE) check_level(CLAMP_LEVEL, CLAMP_LEVEL, $sformatf("clamped in power-down from code %0d", from));
  end
  @(posedge clk);
  #(phase) pd = 1'b0;
endtask

// wake-up after release: clamped until the 2nd edge and held at the clamped level until the code of the 3rd,
// ready from the 8th
task automatic wake(input string label, input int edges = 10);
  logic [3:0] applied;
  for (int n = 1; n <= edges; n++) begin
    @(posedge clk);
    applied = code;
    #SAMPLE;
    check(str_en === (n >= 2), $sformatf("%s str_en after edge %0d", label, n));
    check(clamp === (n < 2), $sformatf("%s clamp after edge %0d", label, n));
    check(sel === (n >= 3 ? 16'b1 << applied : 16'b0), $sformatf("%s sel after edge %0d", label, n));
    check(ready === (n >= 8), $sformatf("%s ready after edge %0d", label, n));
    #(READ - SAMPLE);
    check(ready === (n >= 8), $sformatf("%s ready at the sampling instant of edge %0d", label, n));
    if (n < 3)
      check_level(CLAMP_LEVEL, CLAMP_LEVEL, $sformatf("%s clamped after edge %0d", label, n));
    else
      check_code(applied, $sformatf("%s edge %0d", label, n));
  end
endtask

// normal operation: every edge loads its code, read at the sampling instant
task automatic run_codes(input string label, input int edges);
  logic [3:0] applied;
  for (int n = 1; n <= edges; n++) begin
    @(posedge clk);
    applied = code;
    #SAMPLE check(sel === 16'b1 << applied && str_en === 1'b1 && clamp === 1'b0 && ready === 1'b1,
                  $sformatf("%s running after edge %0d", label, n));
    #(READ - SAMPLE) check_code(applied, $sformatf("%s edge %0d", label, n));
  end
endtask

task automatic finish_macro(input string bench);
  $display("readings checked: %0d", readings);
  failures += lost_outputs;
  finish(bench);
endtask
