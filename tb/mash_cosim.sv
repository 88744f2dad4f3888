// ============================================================================
// mash_cosim.sv   hk_mash wrapper for ngspice d_cosim
// ============================================================================
// Build in the deck's run folder, then copy the lines below into the deck.
//
//   iverilog -g2012 -s mash_cosim -o mash_cosim \
//     -P mash_cosim.NInt=23 -P mash_cosim.Frac=13104 -P mash_cosim.Mode=0 \
//     -P mash_cosim.LogWords=1 \
//     $ROOT/tb/mash_cosim.sv $ROOT/rtl/hk_mash.sv $ROOT/rtl/hk_efm.sv
//
//   .model mash_dut d_cosim    simulation="ivlng" sim_args=["mash_cosim"] delay=300p
//   .model mash_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
//   .model mash_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
//   amash_in  [rst_n div]             [rst_n_d div_d]       mash_adc
//   amash     [rst_n_d div_d]         [p3_d p2_d p1_d p0_d] mash_dut
//   amash_out [p3_d p2_d p1_d p0_d]   [p3 p2 p1 p0]         mash_dac
//
// d_cosim takes each node list MSB first, so rst_n leads the input list and
// p3 the output list. Every bridge delay is set because each defaults to 1 ns.
// The dac_bridge outputs are ideal sources, so the deck must reach the
// divider's program inputs through kit buffers.
// The d_cosim delay stands for the clock-to-output time of the flip-flops
// (0.3 to 2 ns at the divider), and with it p crosses mid-rail 0.33 ns after
// the rising div crossing. The first word after reset (n_int) is driven from
// the second rising div edge after reset release, the first edge keeps the
// reset ratio 16. mash_words.txt gets one line a rising div edge after reset
// release, the time of the edge in ps and the ratio register after it.

`timescale 1ps/1ps

module mash_cosim #(
  parameter int NInt     = 23,
  parameter int Frac     = 0,
  parameter int Mode     = 0,
  parameter int LogWords = 0
) (
  input  logic [1:0] in_vec,
  output logic [3:0] out_vec
);

  logic       div;
  logic       rst_n;
  logic [4:0] ratio;

  assign div   = in_vec[0];
  assign rst_n = in_vec[1];

  hk_mash u_mash (
    .clk   (div),
    .rst_n (rst_n),
    .mode  (2'(Mode)),
    .n_int (5'(NInt)),
    .frac  (16'(Frac)),
    .ratio (ratio),
    .p     (out_vec)
  );

  // word log
  integer words_file;

  initial begin
    if (LogWords != 0) words_file = $fopen("mash_words.txt", "w");
  end

  always @(posedge div) begin
    if (LogWords != 0 && rst_n === 1'b1) begin
      $fstrobe(words_file, "%0.0f %0d", $realtime, ratio);
      $fflush(words_file);
    end
  end

endmodule
