// Self-checking testbench of the bit sequencer, with the real-number model behind it
`timescale 1ns / 1ps

module seq_tb;

  localparam realtime Quarter = 250ns;
  localparam int Bits = 10;
  localparam int Words = 4000;
  localparam int Seed = 20251;

  // rst_n is asserted in the middle of quarter 0 and released in the middle of quarter 10
  localparam int AssertQuarter = 0;
  localparam int ReleaseQuarter = 10;
  localparam int FirstLoad = ReleaseQuarter / 4 + 1;
  localparam int LastPeriod = FirstLoad + Words + 4;

  // The model shares word n in q1 of period n + 3. Its word must be valid from one period
  // after the first loaded word has reached it.
  localparam int ModelDelay = 3;
  localparam int ModelValidBy = FirstLoad + ModelDelay + 1;

  logic clk1 = 1'b1;
  logic clk2 = 1'b1;
  logic rst_n = 1'b1;
  logic [Bits - 1:0] d = '0;
  logic [Bits - 1:0] s;
  real out;
  logic [Bits - 1:0] word;
  logic word_valid;

  qdac_seq dut (.clk1, .clk2, .rst_n, .d, .s);
  hemqad_model model (.clk1, .clk2, .s, .out, .word, .word_valid);

  int failures = 0;
  int checks = 0;
  int word_checks = 0;
  int word_failures = 0;
  int seed = Seed;
  logic [Bits - 1:0] loaded [0:LastPeriod];
  logic released = 1'b0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20) $display("seq_tb: %0.0f ns: %s", $realtime, message);
    if (failures == 20) $display("seq_tb: further failures are counted, not printed");
  endtask

  // word that the array must see for period m, the reset code before the first load
  function automatic logic [Bits - 1:0] expected(input int period);
    return period < FirstLoad ? '0 : loaded[period];
  endfunction

  // clocks, quarter by quarter from q0
  initial begin
    for (int quarter = 1; quarter < 4 * (LastPeriod + 1); quarter++) begin
      #Quarter;
      case (quarter % 4)
        0: begin clk1 = 1'b1; clk2 = 1'b1; end
        1: clk2 = 1'b0;
        2: begin clk1 = 1'b0; clk2 = 1'b1; end
        3: clk2 = 1'b0;
      endcase
    end
    #(Quarter / 2);

    if (word_checks == 0) fail("the model gave no valid word");
    $display("seq_tb: the model's word differs from d in %0d of %0d valid words", word_failures, word_checks);
    $display("seq_tb: %0d failures in %0d checks", failures, checks);
    $finish(0);
  end

  // reset, each edge mid-quarter
  initial begin
    #(AssertQuarter * Quarter + Quarter / 2) rst_n = 1'b0;
    #((ReleaseQuarter - AssertQuarter) * Quarter) rst_n = 1'b1;
    released = 1'b1;
  end

  // data, on the falling edge of clk1
  always @(negedge clk1) begin
    int next;
    next = $random(seed);
    d <= next[Bits - 1:0];
  end

  always @(posedge clk1) begin
    int period;
    period = int'($realtime / (4 * Quarter));
    if (period <= LastPeriod) loaded[period] = d;
  end

  // s[k] may change only at the start of quarter 4n + k
  for (genvar k = 0; k < Bits; k++) begin : watch
    always @(s[k]) if (released) begin
      realtime now;
      int quarter;
      now = $realtime;
      quarter = int'($floor(now / Quarter));
      checks++;
      if ($isunknown(s[k]))
        fail($sformatf("s[%0d] is unknown", k));
      else if (now != quarter * Quarter || (quarter - k) % 4 != 0)
        fail($sformatf("s[%0d] changes %0.3f ns into quarter %0d, which is q%0d",
                       k, now - quarter * Quarter, quarter, quarter % 4));
    end
  end

  // bit k of word n on s[k] through quarters 4n + k + 1 and 4n + k + 2, read mid-quarter;
  // with changes held to quarter starts, one read per quarter covers it
  initial begin
    #(ReleaseQuarter * Quarter + Quarter / 2);
    for (int quarter = ReleaseQuarter + 1; quarter < 4 * LastPeriod; quarter++) begin
      #Quarter;
      for (int k = 0; k < Bits; k++) begin
        int offset;
        logic [Bits - 1:0] bits;
        offset = quarter - k - 1;
        if (offset >= 0 && offset % 4 < 2) begin
          bits = expected(offset / 4);
          checks++;
          if (s[k] !== bits[k])
            fail($sformatf("s[%0d] is %b in quarter %0d, bit %0d of word %0d is %b",
                           k, s[k], quarter, k, offset / 4, bits[k]));
        end
      end

      // the model's word, once a period in q2
      if (quarter % 4 == 2 && quarter / 4 >= ModelDelay) begin
        int period;
        period = quarter / 4;
        if (word_valid === 1'b1) begin
          word_checks++;
          checks++;
          if (word !== expected(period - ModelDelay)) begin
            word_failures++;
            fail($sformatf("the model took %b in period %0d, word %0d is %b",
                           word, period, period - ModelDelay, expected(period - ModelDelay)));
          end
        end else if (period >= ModelValidBy) begin
          checks++;
          fail($sformatf("word_valid is %b in period %0d", word_valid, period));
        end
      end
    end
  end

endmodule
