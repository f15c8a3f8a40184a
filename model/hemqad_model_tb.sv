// Command bench of the model: words from a file, one per period from period 0, skewed as the
// sequencer skews them, and the held output read twice in every period. Word n's output is read
// in period n + 4.
module hemqad_model_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam real Period = 1000.0;
  localparam real Start = 1000.0;           // rising clk1 edge that loads word 0
  localparam int MaxWords = 1 << 18;
  // read instants from the start of a period, late in each hold (hemqad/schedule.py, READS)
  localparam real Read0 = 700.0;
  localparam real Read1 = 1200.0;

  logic clk1 = 1'b0, clk2 = 1'b0;
  logic [9:0] s = '0;
  real out;
  logic [9:0] word;
  logic word_valid;

  logic [9:0] words[0:MaxWords-1];
  real reads0[0:MaxWords-1], reads1[0:MaxWords-1];
  logic [9:0] shared[0:MaxWords-1];
  logic shared_valid[0:MaxWords-1];
  int count = 0;
  string words_file, reads_file;

  hemqad_model dut (.clk1, .clk2, .s, .out, .word, .word_valid);

  // words
  initial begin
    integer fd, fields;
    logic [9:0] value;
    if (!$value$plusargs("words=%s", words_file)) $fatal(1, "hemqad_model_tb: no +words=FILE");
    if (!$value$plusargs("reads=%s", reads_file)) $fatal(1, "hemqad_model_tb: no +reads=FILE");
    fd = $fopen(words_file, "r");
    if (fd == 0) $fatal(1, "hemqad_model_tb: cannot open %s", words_file);
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%h\n", value);
      if (fields != 1) begin
        if ($feof(fd)) break;
        $fatal(1, "hemqad_model_tb: %s: unreadable word after %0d", words_file, count);
      end
      if (count == MaxWords) $fatal(1, "hemqad_model_tb: more than %0d words", MaxWords);
      words[count] = value;
      count++;
    end
    $fclose(fd);
    if (count == 0) $fatal(1, "hemqad_model_tb: %s holds no word", words_file);
  end

  // clocks: clk1 at 1 MHz, clk2 at 2 MHz, rising together at the start of each period
  initial begin
    #(Start);
    forever begin
      clk1 = 1'b1; clk2 = 1'b1;
      #(Period / 4) clk2 = 1'b0;
      #(Period / 4) begin clk1 = 1'b0; clk2 = 1'b1; end
      #(Period / 4) clk2 = 1'b0;
      #(Period / 4);
    end
  end

  // bit k of word n changes in the middle of quarter 4n + k, as the sequencer's does at its start
  initial begin
    int n;
    #(Start + Period / 8);
    for (int quarter = 0; quarter < 4 * count + 10; quarter++) begin
      for (int k = quarter % 4; k < 10; k += 4) begin
        n = (quarter - k) / 4;
        if (n >= 0 && n < count) s[k] = words[n][k];
      end
      #(Period / 4);
    end
  end

  // held output, and the code that the array shared in q1 of each period
  initial begin
    #(Start + 5 * Period / 8);
    for (int n = 0; n < count; n++) begin
      shared[n] = word;
      shared_valid[n] = word_valid;
      #(Period);
    end
  end

  initial begin
    integer fd;
    #(Start + Read0);
    for (int n = 0; n < count; n++) begin
      reads0[n] = out;
      #(Read1 - Read0) reads1[n] = out;
      if (n < count - 1) #(Period - (Read1 - Read0));
    end

    // records
    fd = $fopen(reads_file, "w");
    if (fd == 0) $fatal(1, "hemqad_model_tb: cannot write %s", reads_file);
    for (int n = 0; n < count; n++)
      $fwrite(fd, "%0d %.9e %.9e %0d %0d\n", n, reads0[n], reads1[n], shared[n], shared_valid[n]);
    $fclose(fd);
    $finish;
  end

endmodule
