module hll_ctrl (
  input  logic        clk,
  input  logic        pd,
  input  logic [3:0]  code,
  output logic [15:0] sel,
  output logic        str_en,
  output logic        clamp,
  output logic        ready
);

  logic        pd_n;
  logic        sync1;
  logic        rst_n;
  logic [8:3]  wake;
  logic [15:0] sel_reg;
  (* keep *) logic [3:0] code_low;
  (* keep *) logic [3:0] code_high;
  logic [15:0] sel_next;

  // reset bridge
  // pd reaches the reset pin of sync1 alone, and rst_n, the second synchroniser flop, is the one reset of
  // every other flop, so a pd pulse resets all of them or none. A pulse that resets sync1 holds rst_n low
  // until the 2nd rising edge after it, whatever its own width.
  // d is ~pd rather than 1 so that an undriven pd reads as unknown instead of a release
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

  // wake-up chain, wake[k] high from the k-th rising edge after release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      wake <= '0;
    else
      wake <= {wake[7:3], rst_n};

  // code decoded before the flops, in two halves
  // each code pin then drives a few gates only, so its edge reaches the flops within the 1.0 ns setup
  // window at the slow corner; the kept halves stop synthesis from merging them into one level of nor4
  assign code_low  = 4'b1 << code[1:0];
  assign code_high = 4'b1 << code[3:2];

  always_comb
    for (int k = 0; k < 16; k++)
      sel_next[k] = code_high[k / 4] & code_low[k % 4];

  // code register
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sel_reg <= '0;
    else
      sel_reg <= sel_next;

  // outputs
  // the clamps open with the string at the 2nd edge, a period ahead of the first code, because a clamp
  // released at the 3rd edge behind the select lines still conducted when the first switch closed
  // a select line still high in power-down keeps the clamp open until the line drops
  assign sel    = sel_reg;
  assign str_en = rst_n;
  assign clamp  = ~rst_n & ~|sel;
  assign ready  = wake[8];

endmodule
