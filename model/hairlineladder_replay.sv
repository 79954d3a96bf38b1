`timescale 1ns / 1ps

// Plays a code list into the model with the benches' clock and power-down timing, and writes the
// outputs at the read instant after each scheduled edge: "time outp outn", one line an edge.
//
// +codes=FILE      "start_ns = T", then one code a line; the codes go to the first edges after T
// +out=FILE        readings
// +period_ns, +first_edge_ns, +release_ns, +read_ns   timing of the bench stimulus

module hairlineladder_replay;

  logic       clk = 1'b0;
  logic       pd = 1'b1;
  logic [3:0] code = 4'd0;
  real        outp, outn;
  logic       ready;

  hairlineladder_model dut (.*);

  real period_ns = 5.0, first_edge_ns = 5.0, release_ns = 12.5, read_ns = 4.0;
  integer schedule [$];
  real start_ns;

  initial begin
    string codes_path, out_path, word;
    integer file, out, count, value, first, index, read;

    if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("out=%s", out_path))
      $fatal(1, "hairlineladder_replay: needs +codes=FILE and +out=FILE");
    void'($value$plusargs("period_ns=%f", period_ns));
    void'($value$plusargs("first_edge_ns=%f", first_edge_ns));
    void'($value$plusargs("release_ns=%f", release_ns));
    void'($value$plusargs("read_ns=%f", read_ns));

    // code list
    file = $fopen(codes_path, "r");
    if (file == 0)
      $fatal(1, "hairlineladder_replay: can't open %s", codes_path);
    if ($fscanf(file, "start_ns = %f\n", start_ns) != 1)
      $fatal(1, "hairlineladder_replay: %s must start with a start_ns line", codes_path);
    while (!$feof(file)) begin
      count = $fscanf(file, "%d\n", value);
      if (count != 1 || value < 0 || value > 15)
        $fatal(1, "hairlineladder_replay: %s: expected one code of 0 to 15 a line", codes_path);
      schedule.push_back(value);
    end
    $fclose(file);
    out = $fopen(out_path, "w");

    // first scheduled edge
    first = 0;
    while (first_edge_ns + first * period_ns <= start_ns)
      first++;

    // clock, release and codes
    fork
      begin
        #(first_edge_ns);
        forever begin
          clk = 1'b1;
          #(period_ns / 2) clk = 1'b0;
          #(period_ns / 2);
        end
      end
      begin
        #(release_ns) pd = 1'b0;
      end
      begin
        for (index = 0; index < schedule.size(); index++) begin
          #(first_edge_ns + (first + index - 0.5) * period_ns - $realtime);
          code = schedule[index];
        end
      end
      begin
        for (read = 0; read < schedule.size(); read++) begin
          #(first_edge_ns + (first + read) * period_ns + read_ns - $realtime);
          // after the model's own update at the same instant
          #0;
          $fwrite(out, "%.4f %.9f %.9f\n", $realtime, outp, outn);
        end
        $fclose(out);
        $finish;
      end
    join
  end

endmodule
