// ============================================================================
// ssc_tb.sv   Word dump of ssc_profile for the model comparison
// ============================================================================
`timescale 1ns/1ps

module ssc_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic        restart = 1'b0;
  logic [11:0] period;
  logic [2:0]  quotient;
  logic [11:0] remainder;
  logic [4:0]  n_int_in;
  logic [15:0] frac_in;
  logic [1:0]  mode;
  logic [4:0]  n_int;
  logic [15:0] frac;

  ssc_profile u_profile (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .restart   (restart),
    .period    (period),
    .quotient  (quotient),
    .remainder (remainder),
    .mode_in   (2'd0),
    .n_int_in  (n_int_in),
    .frac_in   (frac_in),
    .mode      (mode),
    .n_int     (n_int),
    .frac      (frac)
  );

  // 4.5 ns div clock
  always #2.25 clk = ~clk;

  // case from plusargs
  int    cycles;
  int    value;
  int    out_file;
  string path;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "+cycles missing");
    if (!$value$plusargs("out=%s", path))      $fatal(1, "+out missing");
    if (!$value$plusargs("n_int=%d", value))   $fatal(1, "+n_int missing");
    n_int_in = 5'(value);
    if (!$value$plusargs("frac=%d", value))    $fatal(1, "+frac missing");
    frac_in = 16'(value);
    if (!$value$plusargs("period=%d", value))  $fatal(1, "+period missing");
    period = 12'(value);
    if (!$value$plusargs("quotient=%d", value)) $fatal(1, "+quotient missing");
    quotient = 3'(value);
    if (!$value$plusargs("remainder=%d", value)) $fatal(1, "+remainder missing");
    remainder = 12'(value);
    out_file = $fopen(path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", path);

    // fill the pipeline with the held word, then restart the profile
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (8) @(negedge clk);
    enable  = 1'b1;
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;

    // one line a div edge
    repeat (cycles) begin
      @(negedge clk);
      $fdisplay(out_file, "%0d %0d %0d", mode, n_int, frac);
    end
    $fclose(out_file);
    $finish;
  end

endmodule
