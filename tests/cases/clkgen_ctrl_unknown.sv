// ============================================================================
// clkgen_ctrl_unknown.sv   Stand-in top with five output bits left undriven
// ============================================================================
module clkgen_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        div_clk,
  output logic [3:0]  p,
  output logic [3:0]  band,
  output logic [1:0]  icp_sel,
  output logic [1:0]  bleed_sel,
  output logic        bias_en,
  output logic        vco_en,
  output logic        div_en,
  output logic        pump_en,
  output logic        preset,
  output logic        vco_start,
  output logic        locked
);

  // band and locked are never driven
  assign prdata    = '0;
  assign pready    = 1'b1;
  assign pslverr   = 1'b0;
  assign p         = '0;
  assign icp_sel   = 2'b10;
  assign bleed_sel = '0;
  assign bias_en   = 1'b0;
  assign vco_en    = 1'b0;
  assign div_en    = 1'b0;
  assign pump_en   = 1'b0;
  assign preset    = 1'b0;
  assign vco_start = 1'b0;

endmodule
