`timescale 1ns / 1ps

module tb_macro_reset;

`include "macro.svh"

// outputs ever unknown or NaN while counting: sel, str_en and clamp inside the model, then ready, outp and outn
logic [20:0] unknown_bits = '0;
bit          counting = 1'b0;

always #0.01 if (counting) begin
  for (int index = 0; index < 16; index++)
    unknown_bits[index] |= $isunknown(sel[index]);
  unknown_bits[16] |= $isunknown(str_en);
  unknown_bits[17] |= $isunknown(clamp);
  unknown_bits[18] |= $isunknown(ready);
  unknown_bits[19] |= is_nan(outp);
  unknown_bits[20] |= is_nan(outn);
end

// NaN on both outputs and x on ready at the sampling instants of `periods` edges, and ready never known high
task automatic expect_unknown(input string label, input int periods);
  int known = 0;
  int false_ready = 0;
  repeat (periods) begin
    @(posedge clk);
    #READ;
    if (!is_nan(outp) || !is_nan(outn) || ready !== 1'bx)
      known++;
    if (ready === 1'b1)
      false_ready++;
  end
  $display("%s: outputs reported unknown at %0d of %0d sampling instants", label, periods - known, periods);
  check(known == 0, {label, ": NaN on outp and outn and x on ready at every sampling instant"});
  check(false_ready == 0, {label, ": ready never high"});
endtask

// a clean pd pulse of two periods, released 2.5 ns after an edge, then a full wake-up and running codes
// the model's outputs follow a switch change 1.0 ns later (every delay of the nominal parameters), so counting starts 2.0 ns into the pulse
task automatic clean_pulse(input string label, input int periods);
  stream = 1'b0;
  @(posedge clk);
  #(PERIOD / 2) pd = 1'b1;
  code = 4'd6;
  #2.0 counting = 1'b1;
  watch = 1'b1;
  @(posedge clk);
  @(posedge clk);
  stream = 1'b1;
  #2.5 pd = 1'b0;
  wake({label, ", wake"});
  run_codes(label, periods);
endtask

initial begin
  build_sequence();

  // pd undriven from power-up for 100 ns
  pd = 1'bz;
  code = 4'd5;
  expect_unknown("pd undriven", 20);

  // pd driven low without a pulse, code undriven for three cycles
  pd = 1'b0;
  @(negedge clk) code = 4'bz;
  expect_unknown("code undriven after pd undriven", 3);

  // a clean pulse, then code undriven for three cycles from a clean state
  clean_pulse("after the first clean pulse", 10);
  counting = 1'b0;
  watch = 1'b0;
  stream = 1'b0;
  @(negedge clk) code = 4'bz;
  expect_unknown("code undriven while running", 3);
  @(negedge clk) code = 4'd2;
  expect_unknown("code driven again, no pd pulse yet", 2);

  // the last clean pulse, after which every output stays known
  clean_pulse("after the last clean pulse", 40);

  $display("unknown_outputs = %0d", $countones(unknown_bits));
  check(unknown_bits == '0, "every output known and every real output a number after the clean pulses");
  finish_macro("tb_macro_reset");
end

endmodule
