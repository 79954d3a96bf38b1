module hll_ctrl (
  input  logic        clk,
  input  logic        pd,
  input  logic [3:0]  code,
  output logic [15:0] sel,
  output logic        str_en,
  output logic        clamp,
  output logic        refresh,
  output logic        ready
);

  logic        pd_n;
  logic        sync1;
  logic        rst_n;
  logic [8:3]  wake;
  logic        clamp_set;
  logic [15:0] sel_reg;
  logic        toggle;
  logic        copy_n;

  // reset bridge (DR15): pd reaches the reset pin of one flop only, sync1, so a pd pulse either resets it or not.
  // sync1 low resets the second synchroniser flop through its reset pin, and that flop's output rst_n is the
  // one internal reset of every other flop. A pulse that resets sync1 holds rst_n low until the 2nd rising edge
  // after it, a reset at least one period wide for all of them whatever the width of the pulse on pd.
  // Release: sync1 loads 1 at the 1st rising edge after pd falls, rst_n at the 2nd.
  // A pulse just too short to flip sync1 still pulls its output low for about its own width. If that flips rst_n,
  // every other flop is reset all the same, and the wake-up starts one edge early, from rst_n's release at the
  // 1st edge (0.29 and 0.30 ns pulses at ss_cold in scratch runs of the netlist alone).
  // d is ~pd rather than 1 so that an undriven pd reads as unknown instead of a release (DR6)
  assign pd_n = ~pd;

  always_ff @(posedge clk or negedge pd_n)
    if (!pd_n)
      sync1 <= 1'b0;
    else
      sync1 <= pd_n;

  always_ff @(posedge clk or negedge sync1)
    if (!sync1)
      rst_n <= 1'b0;
    else
      rst_n <= sync1;

  // wake-up chain, wake[k] high from the k-th rising edge after release; rst_n itself is high from the 2nd
  // d is rst_n rather than 1 so that an unknown rst_n stays unknown
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      wake <= '0;
    else
      wake <= {wake[7:3], rst_n};

  // clamp flop, set in power-down and cleared at the 3rd edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      clamp_set <= 1'b1;
    else
      clamp_set <= ~rst_n;

  // code register, decoded before the flops, first loaded at the 3rd edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sel_reg <= '0;
    else
      sel_reg <= rst_n ? 16'b1 << code : '0;

  // refresh pulse: toggle inverts at every rising edge and copy_n takes its inverse at every falling edge,
  // so toggle ^ copy_n is high from each falling edge until toggle's clock-to-Q after the next rising edge,
  // the same clock-to-Q as the select flops'. ANDed with clk this leaves one pulse from each rising edge
  // until the select flops have switched; at the falling edge clk is low before copy_n moves. The gate takes clk
  // from the pin, ahead of the clock root (tools/netlist_spice.py), so the pulse also starts before sel moves.
  // Both reset to 0, so toggle ^ copy_n is 0 in reset and at the release, and the first pulse comes at the
  // 3rd edge, the first that loads a code. rst_n in the gate holds refresh low from the moment rst_n falls,
  // before either flop is reset.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      toggle <= 1'b0;
    else
      toggle <= ~toggle;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      copy_n <= 1'b0;
    else
      copy_n <= ~toggle;

  // kept as its own net, so that the refresh gate maps to an xor2 and one AND and not to a wider cell
  (* keep *) logic differ;
  assign differ = toggle ^ copy_n;

  // outputs
  // the clamp waits for every select line to drop, kept behind the reset bridge in case a select flop is still high
  assign sel     = sel_reg;
  assign str_en  = rst_n;
  assign clamp   = clamp_set & ~|sel;
  assign refresh = clk & rst_n & differ;
  assign ready   = wake[8];

endmodule
