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

  // modulator
  logic [3:0] p;

  mash_cosim #(
    .NInt     (NInt),
    .Frac     (Frac),
    .Mode     (Mode),
    .LogWords (LogWords)
  ) modulator (
    .in_vec  (in),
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

  always @(posedge in[0]) begin
    held = p;
    #(HoldPs);
    count <= count + Width'(16) + Width'(held);
  end

  assign out = {p, count};

endmodule
