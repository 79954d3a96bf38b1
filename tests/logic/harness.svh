localparam real PERIOD = 5.0;
localparam real SAMPLE = 1.5;
// the next stage's sampling instant after each rising edge
localparam real READ = 4.0;
// sel changes this soon after an edge come from the edge: code and pd move no earlier than 1.0 ns after an edge here
localparam real CLOCKED = 1.0;
// refresh pulse width under UNIT_DELAY in the netlist view
localparam real REFRESH_MIN = 0.05;
localparam real REFRESH_MAX = 1.5;

logic        clk = 1'b0;
logic        pd;
logic [3:0]  code;
wire  [15:0] sel;
wire         str_en;
wire         clamp;
wire         refresh;
wire         ready;

int  failures = 0;
int  seed = 7;
bit  watch = 1'b0;
int  interlock_errors = 0;
int  onehot_errors = 0;
bit  interlock_bad = 1'b0;
bit  onehot_bad = 1'b0;

hll_ctrl dut (
  .clk     (clk),
  .pd      (pd),
  .code    (code),
  .sel     (sel),
  .str_en  (str_en),
  .clamp   (clamp),
  .refresh (refresh),
  .ready   (ready)
);

always #(PERIOD / 2) clk = ~clk;

function automatic int unknown_count();
  return $countbits({sel, str_en, clamp, refresh, ready}, 1'bx, 1'bz);
endfunction

task automatic check(input bit condition, input string name);
  if (!condition) begin
    failures++;
    $display("FAIL %s at %0.3f ns: sel=%b str_en=%b clamp=%b refresh=%b ready=%b", name, $realtime, sel, str_en, clamp, refresh,
             ready);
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

// refresh: the rise and fall time of every pulse, and the first clocked change of sel after each edge
// pulses are told apart by their times, since refresh rises in the same time step as clk (the kit's gate models
// have no delay)
real refresh_rises[$];
real refresh_falls[$];
bit  refresh_high = 1'b0;
real edge_at = 0.0;
real sel_moved = -1.0;
int  refresh_periods = 0;
real refresh_narrowest = 1.0e9;
real refresh_widest = 0.0;

always @(posedge clk) begin
  edge_at = $realtime;
  sel_moved = -1.0;
end

always @(refresh)
  if (refresh === 1'b1 && !refresh_high) begin
    refresh_high = 1'b1;
    refresh_rises.push_back($realtime);
  end else if (refresh !== 1'b1 && refresh_high) begin
    refresh_high = 1'b0;
    refresh_falls.push_back($realtime);
  end

always @(sel)
  if (sel_moved < 0.0 && $realtime - edge_at < CLOCKED)
    sel_moved = $realtime;

// refresh is low at the check instant and at the sampling instant of every period (every view).
// In the netlist view each edge at which the refresh flops were out of reset (str_en, the internal reset, high
// before the edge) gives exactly one pulse, from the edge until sel has switched, and no other edge gives any:
// counted up to the sampling instant, so a glitch at the falling edge counts too. In the RTL view the pulse
// has zero width and is not counted.
always @(posedge clk) if (watch) begin
  bit  awake;
  real start;
  int  pulses;
  real rise;
  real fall;
  awake = str_en === 1'b1;
  start = $realtime;
  #(SAMPLE);
  check(refresh === 1'b0, "refresh low mid-period");
  #(READ - SAMPLE);
  check(refresh === 1'b0, "refresh low at the sampling instant");
`ifdef FUNCTIONAL
  // pulses that rose in this period, up to the sampling instant, each with its fall
  pulses = 0;
  rise = -1.0;
  fall = -1.0;
  foreach (refresh_rises[k])
    if (refresh_rises[k] >= start && refresh_rises[k] <= start + READ) begin
      pulses++;
      if (pulses == 1) begin
        rise = refresh_rises[k];
        fall = k < refresh_falls.size() ? refresh_falls[k] : -1.0;
      end
    end
  check(pulses == (awake ? 1 : 0),
        $sformatf("%0d refresh pulses after the edge at %0.3f ns, expected %0d", pulses, start, awake ? 1 : 0));
  if (awake && pulses == 1) begin
    refresh_periods++;
    if (fall - rise < refresh_narrowest)
      refresh_narrowest = fall - rise;
    if (fall - rise > refresh_widest)
      refresh_widest = fall - rise;
    check(rise - start < CLOCKED && fall - rise >= REFRESH_MIN && fall - rise <= REFRESH_MAX,
          $sformatf("refresh pulse from %0.3f to %0.3f ns after the edge at %0.3f ns", rise, fall, start));
    if (sel_moved >= start)
      check(rise <= sel_moved && sel_moved <= fall,
            $sformatf("refresh high until sel switched at %0.3f ns (rise %0.3f, fall %0.3f)", sel_moved, rise, fall));
  end
`endif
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
  check(sel === '0 && str_en === 1'b0 && clamp === 1'b1 && refresh === 1'b0 && ready === 1'b0, {label, " reset state"});
  for (int n = 1; n <= edges; n++) begin
    @(posedge clk);
    applied = code;
    #1.0 code = $urandom_range(15);
    #(SAMPLE - 1.0);
    check(str_en === (n >= 2), $sformatf("%s str_en after edge %0d", label, n));
    check(clamp === (n < 3), $sformatf("%s clamp after edge %0d", label, n));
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
`ifdef FUNCTIONAL
  $display("refresh pulses checked in %0d periods, %0.3f to %0.3f ns wide", refresh_periods, refresh_narrowest, refresh_widest);
`endif
  $display("%s %s", failures == 0 ? "PASS" : "FAIL", bench);
  $display("failures = %0d", failures);
  $finish;
endtask
