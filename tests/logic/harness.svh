localparam real PERIOD = 5.0;
localparam real SAMPLE = 1.5;
// the next stage's sampling instant after each rising edge
localparam real READ = 4.0;

logic        clk = 1'b0;
logic        pd;
logic [3:0]  code;
wire  [15:0] sel;
wire         str_en;
wire         clamp;
wire         ready;

int  failures = 0;
int  seed = 7;
bit  watch = 1'b0;
int  interlock_errors = 0;
int  onehot_errors = 0;
bit  interlock_bad = 1'b0;
bit  onehot_bad = 1'b0;

`ifdef HARNESS_MODEL
// the macro's model, with the lines of its hll_ctrl probed inside it
real outp;
real outn;

hairlineladder_model dut (
  .clk  (clk),
  .pd   (pd),
  .code (code),
  .outp (outp),
  .outn (outn),
  .ready(ready)
);

assign sel    = dut.sel;
assign str_en = dut.str_en;
assign clamp  = dut.clamp;
`else
hll_ctrl dut (
  .clk    (clk),
  .pd     (pd),
  .code   (code),
  .sel    (sel),
  .str_en (str_en),
  .clamp  (clamp),
  .ready  (ready)
);
`endif

always #(PERIOD / 2) clk = ~clk;

function automatic int unknown_count();
  return $countbits({sel, str_en, clamp, ready}, 1'bx, 1'bz);
endfunction

task automatic check(input bit condition, input string name);
  if (!condition) begin
    failures++;
    $display("FAIL %s at %0.3f ns: sel=%b str_en=%b clamp=%b ready=%b", name, $realtime, sel, str_en, clamp, ready);
  end
endtask

// clamp interlock and one-hot select, sampled every 10 ps once the device has had a clean reset
// each episode counts once
always #0.01 if (watch) begin
  if ((clamp === 1'b1 && |sel !== 1'b0) && !interlock_bad) begin
    interlock_errors++;
    $display("FAIL interlock at %0.3f ns: clamp high with sel=%b", $realtime, sel);
  end
  interlock_bad = clamp === 1'b1 && |sel !== 1'b0;
  if ((!$isunknown(sel) && $countones(sel) > 1) && !onehot_bad) begin
    onehot_errors++;
    $display("FAIL one-hot at %0.3f ns: sel=%b", $realtime, sel);
  end
  onehot_bad = !$isunknown(sel) && $countones(sel) > 1;
end

// power-down for a period, released phase ns after a rising edge
task automatic power_down(input real phase);
  @(posedge clk);
  #1.0 pd = 1'b1;
  @(posedge clk);
  @(posedge clk);
  #(phase) pd = 1'b0;
endtask

// wake-up sequence after release, with code moving 1.0 ns after each edge as the port timing allows
task automatic check_wake(input string label, input int edges = 10);
  logic [3:0] applied;
  check(sel === '0 && str_en === 1'b0 && clamp === 1'b1 && ready === 1'b0, {label, " reset state"});
  for (int n = 1; n <= edges; n++) begin
    @(posedge clk);
    applied = code;
    #1.0 code = $urandom_range(15);
    #(SAMPLE - 1.0);
    check(str_en === (n >= 2), $sformatf("%s str_en after edge %0d", label, n));
    check(clamp === (n < 2), $sformatf("%s clamp after edge %0d", label, n));
    check(sel === (n >= 3 ? 16'b1 << applied : 16'b0), $sformatf("%s sel after edge %0d", label, n));
    check(ready === (n >= 8), $sformatf("%s ready after edge %0d", label, n));
  end
endtask

// normal operation: every edge loads the code, the rest stays up
task automatic check_running(input string label, input int edges = 10);
  logic [3:0] applied;
  for (int n = 1; n <= edges; n++) begin
    @(posedge clk);
    applied = code;
    #1.0 code = $urandom_range(15);
    #(SAMPLE - 1.0);
    check(sel === 16'b1 << applied && str_en === 1'b1 && clamp === 1'b0 && ready === 1'b1,
          $sformatf("%s running after edge %0d", label, n));
  end
endtask

task automatic finish(input string bench);
  failures += interlock_errors + onehot_errors;
  $display("%s %s", failures == 0 ? "PASS" : "FAIL", bench);
  $display("failures = %0d", failures);
  $finish;
endtask
