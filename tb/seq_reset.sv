// Reset test of the bit sequencer: no unknown on s once rst_n has been asserted
`timescale 1ns / 1ps

module seq_reset;

  localparam realtime Quarter = 250ns;
  localparam int Bits = 10;
  localparam int Seed = 7331;

  // every flip-flop starts unknown and d stays unknown until the first release
  localparam int StartPeriods = 3;
  localparam int HoldPeriods = 3;
  localparam int RunPeriods = 12;
  localparam int Pulses = 4;

  logic clk1 = 1'b1;
  logic clk2 = 1'b1;
  logic rst_n = 1'b1;
  logic [Bits - 1:0] d = 'x;
  logic [Bits - 1:0] s;

  qdac_seq dut (.clk1, .clk2, .rst_n, .d, .s);

  int unknowns = 0;
  int samples = 0;
  int seed = Seed;
  logic watching = 1'b0;
  logic known_data = 1'b0;
  bit running = 1'b1;

  task automatic sample(input string where);
    int found;
    found = 0;
    for (int k = 0; k < Bits; k++)
      if ($isunknown(s[k])) found++;
    samples++;
    if (found > 0 && unknowns < 200)
      $display("seq_reset: %0.0f ns: %0d unknown bits on s (%b) %s", $realtime, found, s, where);
    unknowns += found;
  endtask

  // clocks, quarter by quarter from q0
  initial begin
    int quarter;
    quarter = 0;
    while (running) begin
      #Quarter;
      quarter++;
      case (quarter % 4)
        0: begin clk1 = 1'b1; clk2 = 1'b1; end
        1: clk2 = 1'b0;
        2: begin clk1 = 1'b0; clk2 = 1'b1; end
        3: clk2 = 1'b0;
      endcase
    end
  end

  // data: unknown while reset is held before the first release, then random on falling clk1
  always @(negedge clk1) if (known_data) begin
    int next;
    next = $random(seed);
    d <= next[Bits - 1:0];
  end

  // pulses of rst_n, each edge mid-quarter; pulse p is asserted in q(p mod 4) and released
  // in q((p + 2) mod 4), so assertion and release meet every quarter
  initial begin
    #(StartPeriods * 4 * Quarter);
    for (int pulse = 0; pulse < Pulses; pulse++) begin
      #((pulse % 4) * Quarter + Quarter / 2);
      rst_n = 1'b0;
      watching = 1'b1;
      #1ps sample("just after assertion");

      #(HoldPeriods * 4 * Quarter + 2 * Quarter - 1ps);
      rst_n = 1'b1;
      if (!known_data) begin
        int next;
        next = $random(seed);
        d = next[Bits - 1:0];
      end
      known_data = 1'b1;
      #1ps sample("just after release");

      // back to the start of the next period
      #(RunPeriods * 4 * Quarter - ((pulse + 2) % 4) * Quarter - Quarter / 2 - 1ps);
    end
    watching = 1'b0;
    running = 1'b0;

    if (samples == 0) begin
      unknowns++;
      $display("seq_reset: s was never sampled");
    end
    $display("seq_reset: %0d unknowns in %0d samples", unknowns, samples);
    $finish(0);
  end

  // reads mid-quarter and just after every clock edge
  always @(clk1 or clk2) if (watching) begin
    #1ps sample("just after a clock edge");
    #(Quarter / 2 - 1ps) sample("mid-quarter");
  end

endmodule
