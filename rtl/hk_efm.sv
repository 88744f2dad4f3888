// ============================================================================
// hk_efm.sv   Error-feedback stage of the HK-MASH
// ============================================================================
module hk_efm #(
  parameter int Width      = 16,
  parameter int StateWidth = Width + 3
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  clear,
  input  logic [StateWidth-1:0] x,
  input  logic [Width-1:0]      a,
  output logic [StateWidth-1:0] e,
  output logic                  y
);

  // quantiser and error, y = (v >= M), e = v - M y
  logic [StateWidth-1:0] v;

  assign y = |v[StateWidth-1:Width];
  assign e = {v[StateWidth-1:Width] - (StateWidth-Width)'(y), v[Width-1:0]};

  // accumulator, v = x + e + a y
  // Both sums are formed in parallel and y picks one at the end, because y
  // comes from the top bits of the register and would otherwise delay the
  // start of the carry chain. With y set, e + a is v - M + a, so the second
  // sum adds the top bits all ones and a below them.
  // The clear is folded into the two selects, which settle early, so the
  // sums pass one and-or gate to the register.
  logic [StateWidth-1:0] v_hold;
  logic [StateWidth-1:0] v_carry;
  logic                  take_hold;
  logic                  take_carry;

  assign v_hold     = x + v;
  assign v_carry    = x + v + {{(StateWidth-Width){1'b1}}, a};
  assign take_hold  = !clear && !y;
  assign take_carry = !clear &&  y;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) v <= '0;
    else        v <= ({StateWidth{take_hold}} & v_hold) | ({StateWidth{take_carry}} & v_carry);
  end

endmodule
