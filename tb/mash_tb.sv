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
  int    cycles;
  string path;
  int    words_file;

  initial begin
    if (!$value$plusargs("mode=%d", mode) || !$value$plusargs("n_int=%d", n_int) ||
        !$value$plusargs("frac=%d", frac) || !$value$plusargs("cycles=%d", cycles) ||
        !$value$plusargs("out=%s", path)) begin
      $fatal(1, "need +mode +n_int +frac +cycles +out");
    end
    words_file = $fopen(path, "w");
    if (words_file == 0) $fatal(1, "cannot write %s", path);

    // reset over two edges, released between edges
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    // one line a rising edge, read after the edge
    repeat (cycles) begin
      @(posedge clk);
      #1 $fdisplay(words_file, "%0d %0d", ratio, p);
    end

    $fclose(words_file);
    $finish;
  end

endmodule
