`timescale 1ns / 1ps

module tb_macro;

`include "macro.svh"

// start after a rising edge and width of the runt pulses, ns, chosen so that every pulse ends at least 0.4 ns
// from a rising edge, where the count of edges after release is unambiguous
real runt_starts [3] = '{0.5, 2.0, 3.5};
real runt_widths [6] = '{0.1, 0.4, 1.0, 2.0, 3.7, 4.9};

int reset_all = 0;
int reset_none = 0;
int mixed = 0;

// one pd pulse `width` ns long, `start` ns after a rising edge, while a code is selected and ready is high:
// either every flop is reset and a full wake-up follows, or none is and operation goes on unchanged
task automatic runt(input real start, input real width);
  string       label;
  logic [15:0] held;
  bit          all;
  bit          none;
  label = $sformatf("%0.1f ns pd pulse %0.1f ns after an edge", width, start);
  run_codes({label, ", before"}, 2);
  @(posedge clk);
  #(start) held = sel;
  pd = 1'b1;
  #(width) pd = 1'b0;

  // settled, still before the next edge
  #0.4;
  all = sel === '0 && str_en === 1'b0 && clamp === 1'b1 && ready === 1'b0;
  none = sel === held && str_en === 1'b1 && clamp === 1'b0 && ready === 1'b1;
  if (all) begin
    reset_all++;
    $display("runt %s: every flop reset", label);
    wake({label, ", wake"});
  end else if (none) begin
    reset_none++;
    $display("runt %s: no flop reset", label);
    run_codes({label, ", unaffected"}, 10);
  end else begin
    mixed++;
    check(1'b0, {label, " left a mixed state"});
    power_cycle(4'd5, 3.0);
    wake({label, ", recovery"});
  end
endtask

initial begin
  real         phase;
  logic [3:0]  from;

  build_sequence();
  pd = 1'b1;
  code = 4'd3;
  stream = 1'b1;
  #20;
  watch = 1'b1;
  check(dut.noise_uv <= NOISE_UV, $sformatf("model noise %0.1f uV within the tolerance's %0.1f uV", dut.noise_uv, NOISE_UV));

  // every release phase from 2.0 to 4.0 ns in 0.1 ns steps
  // code 8 sits at the clamped level and would hide a missing clamp, so power-down is entered from others
  for (int step = 0; step <= 20; step++) begin
    phase = 2.0 + 0.1 * step;
    from = (step * 7 + 3) % 16;
    if (from == 8)
      from = 15;
    power_cycle(from, phase);
    wake($sformatf("release %0.1f ns", phase));
    run_codes($sformatf("release %0.1f ns", phase), 2);
  end

  // every step from one code to another
  run_codes("code sequence", sequence_codes.size());

  // runt pulses
  foreach (runt_starts[start])
    foreach (runt_widths[width])
      runt(runt_starts[start], runt_widths[width]);

  $display("runt pulses: %0d reset every flop, %0d reset none, %0d mixed", reset_all, reset_none, mixed);
  finish_macro("tb_macro");
end

endmodule
