`timescale 1ns / 1ps

module tb_reset;

`include "harness.svh"

int  undriven_pd = 0;
int  undriven_code = 0;
bit  false_ready = 1'b0;
bit  clean = 1'b0;
logic [19:0] unknown_bits = '0;

// any output bit that is unknown after the clean pulse
always #0.01 if (clean) unknown_bits |= {$isunknown(sel[15]), $isunknown(sel[14]), $isunknown(sel[13]), $isunknown(sel[12]),
                                         $isunknown(sel[11]), $isunknown(sel[10]), $isunknown(sel[9]), $isunknown(sel[8]),
                                         $isunknown(sel[7]), $isunknown(sel[6]), $isunknown(sel[5]), $isunknown(sel[4]),
                                         $isunknown(sel[3]), $isunknown(sel[2]), $isunknown(sel[1]), $isunknown(sel[0]),
                                         $isunknown(str_en), $isunknown(clamp), $isunknown(ready)};

initial begin
  void'($urandom(seed));

  // pd undriven from power-up: a known-high ready here would be a false release
  pd = 1'bz;
  code = 4'd5;
  repeat (20) begin
    #(PERIOD);
    if (ready === 1'b1)
      false_ready = 1'b1;
  end
  undriven_pd = unknown_count();
  $display("unknown outputs with pd undriven: %0d of 20", undriven_pd);
  check(!false_ready, "ready never rises while pd is undriven");
  check(undriven_pd > 0, "outputs reported unknown while pd is undriven");

  // pd driven low but never pulsed, code undriven for three cycles
  pd = 1'b0;
  @(posedge clk);
  #1.0 code = 4'bz;
  repeat (3) @(posedge clk);
  #SAMPLE undriven_code = unknown_count();
  $display("unknown outputs with code undriven: %0d of 20", undriven_code);
  check(undriven_code > 0, "outputs reported unknown while code is undriven");

  // one clean pulse, after which every output is known and correct
  #1.0 code = 4'd9;
  @(posedge clk);
  #1.0 pd = 1'b1;
  #0.5 clean = 1'b1;
  watch = 1'b1;
  @(posedge clk);
  @(posedge clk);
  #2.5 pd = 1'b0;
  check_wake("after clean pulse", 12);

  $display("unknown_outputs = %0d", $countones(unknown_bits));
  check(unknown_bits == '0, "every output known after the clean pulse");
  finish("tb_reset");
end

endmodule
