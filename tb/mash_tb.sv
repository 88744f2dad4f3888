// ============================================================================
// mash_tb.sv   Word dump of hk_mash from reset for the mash bench
// ============================================================================
`timescale 1ns/1ps

module mash_tb #(
  parameter int Width = 16,
  parameter int A1    = 15,
  parameter int A2    = 17,
  parameter int A3    = 39
);

  logic             clk = 1'b0;
  logic             rst_n = 1'b0;
  logic [1:0]       mode;
  logic [4:0]       n_int;
  logic [Width-1:0] frac;
  logic [4:0]       ratio;
  logic [3:0]       p;

  hk_mash #(.Width(Width), .A1(A1), .A2(A2), .A3(A3)) u_mash (
    .clk   (clk),
    .rst_n (rst_n),
    .mode  (mode),
    .n_int (n_int),
    .frac  (frac),
    .ratio (ratio),
    .p     (p)
  );

  // 4.5 ns div clock
  always #2.25 clk = ~clk;

  // case from plusargs
  // +in names a file of one "mode n_int frac" line a div edge, applied
  // before that edge; without it the plusargs give one constant word.
  int    cycles;
  string path;
  string stimulus;
  int    words_file;
  int    stimulus_file;
  int    mode_in;
  int    n_int_in;
  int    frac_in;

  task automatic next_word();
    if (stimulus_file != 0) begin
      if ($fscanf(stimulus_file, "%d %d %d", mode_in, n_int_in, frac_in) != 3)
        $fatal(1, "%s ends early or holds a garbled line", stimulus);
      mode  = 2'(mode_in);
      n_int = 5'(n_int_in);
      frac  = Width'(frac_in);
    end
  endtask

  initial begin
    stimulus_file = 0;
    if ($value$plusargs("in=%s", stimulus)) begin
      stimulus_file = $fopen(stimulus, "r");
      if (stimulus_file == 0) $fatal(1, "cannot read %s", stimulus);
      mode  = '0;
      n_int = '0;
      frac  = '0;
    end else if (!$value$plusargs("mode=%d", mode) || !$value$plusargs("n_int=%d", n_int) ||
                 !$value$plusargs("frac=%d", frac)) begin
      $fatal(1, "need +in or +mode +n_int +frac");
    end
    if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("out=%s", path))
      $fatal(1, "need +cycles +out");
    words_file = $fopen(path, "w");
    if (words_file == 0) $fatal(1, "cannot write %s", path);

    // reset over two edges, released between edges
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    next_word();

    // one line a rising edge, read after the edge
    for (int edge_index = 1; edge_index <= cycles; edge_index++) begin
      @(posedge clk);
      #1 $fdisplay(words_file, "%0d %0d", ratio, p);
      if (edge_index < cycles) @(negedge clk) next_word();
    end

    $fclose(words_file);
    $finish;
  end

endmodule
