// ============================================================================
// loop_cosim.sv   Modulator and phase-domain divider count
// ============================================================================
`timescale 1ps/1ps
module loop_cosim #(
  parameter int NInt     = 23,
  parameter int Frac     = 49796,
  parameter int Mode     = 0,
  parameter int LogWords = 1,
  parameter int HoldPs   = 4000,
  parameter int Width    = 20
) (
  input  logic [1:0]         in,     // {rst_n, div}
  output logic [Width+3:0]   out     // {p[3:0], count}
);

  // divider edge, last known level
  // The bridge passes a node between its two thresholds as unknown. Holding
  // the last known level gives the logic one clean edge with hysteresis,
  // where 0 to x and x to 1 would be two rising edges. rst_n is a slow step
  // and passes as it is, so that the modulator still sees its first negedge.
  logic       held_div;
  logic [1:0] clean;

  always @(in[0]) begin
    if (in[0] === 1'b0 || in[0] === 1'b1) held_div = in[0];
  end

  assign clean = {in[1], held_div};

  // modulator
  logic [3:0] p;

  mash_cosim #(
    .NInt     (NInt),
    .Frac     (Frac),
    .Mode     (Mode),
    .LogWords (LogWords)
  ) modulator (
    .in_vec  (clean),
    .out_vec (p)
  );

  // threshold of the next divider edge
  // The divider's cells re-latch their program bits while their modulus
  // outputs are low, so the word clocked out by one edge sets the cycle after
  // the next. The word is taken at the edge, before the modulator updates p,
  // and the threshold moves HoldPs later, which also ends the high phase.
  logic [Width-1:0] count;
  logic [3:0]       held;

  initial count = '0;

  always @(posedge held_div) begin
    held = p;
    #(HoldPs);
    count <= count + Width'(16) + Width'(held);
  end

  assign out = {p, count};

endmodule
