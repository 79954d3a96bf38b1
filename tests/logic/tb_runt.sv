`timescale 1ns / 1ps

module tb_runt;

`include "harness.svh"

// pd pulses start this long after a rising edge, so that they end 2.1 to 3.0 ns after it, inside pd's release window
localparam real RUNT_PHASE = 2.0;

int  reset_all = 0;
int  reset_none = 0;
int  mixed = 0;

// one pd pulse of the given width while a code is selected and ready is high, then either every flop is reset and
// a full wake-up sequence follows, or none is and operation goes on unchanged; anything between is a failure
task automatic runt(input real width);
  string       label;
  logic [15:0] held;
  bit          all;
  bit          none;
  label = $sformatf("%0.1f ns pd pulse", width);
  check_running({label, ", before"}, 2);
  @(posedge clk);
  #(RUNT_PHASE) held = sel;
  pd = 1'b1;
  #(width) pd = 1'b0;
  // settled, still before the next edge
  #(READ - RUNT_PHASE - width);
  all = sel === '0 && str_en === 1'b0 && clamp === 1'b1 && ready === 1'b0;
  none = sel === held && str_en === 1'b1 && clamp === 1'b0 && ready === 1'b1;
  if (all) begin
    reset_all++;
    $display("runt %s: every flop reset", label);
    check_wake({label, ", wake"});
  end else if (none) begin
    reset_none++;
    $display("runt %s: no flop reset", label);
    check_running({label, ", unaffected"});
  end else begin
    mixed++;
    check(1'b0, {label, " left a mixed state"});
    // a clean reset for the next pulse
    power_down(3.0);
    check_wake({label, ", recovery"});
  end
endtask

initial begin
  void'($urandom(seed));
  pd = 1'b1;
  code = 4'd6;
  #20;
  watch = 1'b1;
  power_down(3.0);
  check_wake("first wake");

  for (int tenths = 1; tenths <= 10; tenths++)
    runt(tenths / 10.0);

  // the clamp interlock, kept behind the reset bridge: a select line held high (forced here) keeps the clamp
  // open until the line drops; the force is lifted just before the next edge
  @(posedge clk);
  #2.5 pd = 1'b1;
  force dut.sel = 16'b1 << 11;
  #0.4 pd = 1'b0;
  #0.5 check(clamp === 1'b0, "clamp held open while a select line stays high");
  #1.4 release dut.sel;
  #0.1 check(sel === '0 && clamp === 1'b1, "clamp closes once the line drops");
  check_wake("wake after the forced select line");

  $display("runt pulses of 0.1 to 1.0 ns: %0d reset every flop, %0d reset none, %0d mixed", reset_all, reset_none, mixed);
  $display("interlock errors: %0d", interlock_errors);
  finish("tb_runt");
end

endmodule
