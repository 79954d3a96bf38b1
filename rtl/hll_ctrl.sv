module hll_ctrl (
  input  logic        clk,
  input  logic        pd,
  input  logic [3:0]  code,
  output logic [15:0] sel,
  output logic        str_en,
  output logic        clamp,
  output logic        ready
);

  logic [8:1]  wake;
  logic        clamp_set;
  logic [15:0] sel_reg;

  // wake-up chain, wake[k] high from the k-th rising edge after release
  // d is ~pd rather than 1 so that an undriven pd reads as unknown instead of a release
  always_ff @(posedge clk or posedge pd)
    if (pd)
      wake <= '0;
    else
      wake <= {wake[7:1], ~pd};

  // clamp flop, set in power-down and cleared at the 3rd edge
  always_ff @(posedge clk or posedge pd)
    if (pd)
      clamp_set <= 1'b1;
    else
      clamp_set <= ~wake[2];

  // code register, decoded before the flops
  always_ff @(posedge clk or posedge pd)
    if (pd)
      sel_reg <= '0;
    else
      sel_reg <= wake[2] ? 16'b1 << code : '0;

  // outputs
  // a flop that misses a runt reset can leave one select line high, so the clamp waits for every line to drop
  assign sel    = sel_reg;
  assign str_en = wake[2];
  assign clamp  = clamp_set & ~|sel;
  assign ready  = wake[8];

endmodule
