// Bit sequencer of the charge-bisection array. The word is loaded on the
// rising edge of clk1, and bit k then passes k/4 more stages on rising clk1
// and k mod 4 stages on falling, rising and falling clk2 in turn, so it moves
// one quarter later than bit k-1 and holds while capacitor ck precharges.
// An asynchronous active-low reset clears every stage to code 0.
module qdac_seq (
  input  logic       clk1,
  input  logic       clk2,
  input  logic       rst_n,
  input  logic [9:0] d,
  output logic [9:0] s
);

  // Without a unit Icarus ticks in seconds, and d_cosim then never lets it run.
  timeunit 1ns;
  timeprecision 1ps;

  for (genvar k = 0; k < 10; k++) begin : lane
    localparam int Periods = k / 4;
    localparam int Quarters = k % 4;

    // stage[0] is the word register
    logic [Periods + Quarters:0] stage;

    always_ff @(posedge clk1 or negedge rst_n)
      if (!rst_n) stage[0] <= 1'b0;
      else        stage[0] <= d[k];

    for (genvar j = 1; j <= Periods; j++) begin : period
      always_ff @(posedge clk1 or negedge rst_n)
        if (!rst_n) stage[j] <= 1'b0;
        else        stage[j] <= stage[j - 1];
    end

    // A quarter stage reloads at the other clk2 edge of its polarity, which
    // repeats the value it already holds because its source has not moved.
    for (genvar j = 1; j <= Quarters; j++) begin : quarter
      if (j == 2) begin : rising
        always_ff @(posedge clk2 or negedge rst_n)
          if (!rst_n) stage[Periods + j] <= 1'b0;
          else        stage[Periods + j] <= stage[Periods + j - 1];
      end else begin : falling
        always_ff @(negedge clk2 or negedge rst_n)
          if (!rst_n) stage[Periods + j] <= 1'b0;
          else        stage[Periods + j] <= stage[Periods + j - 1];
      end
    end

    assign s[k] = stage[Periods + Quarters];
  end

endmodule
