`timescale 1ns / 1ps

module tb_runt;

`include "harness.svh"

task automatic runt(input string label);
  @(posedge clk);
  #2.5 pd = 1'b1;
  #0.4 pd = 1'b0;
  #0.5 check(sel === '0 && clamp === 1'b1 && str_en === 1'b0 && ready === 1'b0, {label, " reset by the runt"});
endtask

initial begin
  void'($urandom(seed));
  pd = 1'b1;
  code = 4'd6;
  #20;
  watch = 1'b1;
  power_down(3.0);
  check_wake("first wake");

  // a 0.40 ns pulse while a code is selected, then a fresh wake-up from its release
  runt("runt");
  check_wake("wake after runt");

  // a select flop that misses the runt keeps its line high until the next edge loads zero
  // the force is lifted just before that edge, and the clamp must stay open until then
  @(posedge clk);
  #2.5 pd = 1'b1;
  force dut.sel = 16'b1 << 11;
  #0.4 pd = 1'b0;
  #0.5 check(clamp === 1'b0, "clamp held open while a select line stays high");
  #1.4 release dut.sel;
  #0.1 check(sel === '0 && clamp === 1'b1, "clamp closes once the line drops");
  check_wake("wake after missed reset");

  $display("interlock errors: %0d", interlock_errors);
  finish("tb_runt");
end

endmodule
