`timescale 1ns / 1ps

module tb_sequence;

`include "harness.svh"

initial begin
  void'($urandom(seed));
  pd = 1'b1;
  code = 4'd5;
  #20;
  watch = 1'b1;

  // both ends of the release window and two phases inside it
  power_down(2.0);
  check_wake("release 2.0 ns");
  power_down(2.5);
  check_wake("release 2.5 ns");
  power_down(3.0);
  check_wake("release 3.0 ns");
  power_down(4.0);
  check_wake("release 4.0 ns");

  // every code reaches its own select line
  for (int value = 0; value < 16; value++) begin
    @(posedge clk);
    #1.0 code = value;
    @(posedge clk);
    #SAMPLE check(sel === 16'b1 << value && clamp === 1'b0 && ready === 1'b1, $sformatf("code %0d", value));
  end

  finish("tb_sequence");
end

endmodule
