// ============================================================================
// ssc_profile.sv   Triangular down-spread of the modulator word
// ============================================================================
module ssc_profile (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        restart,
  input  logic [11:0] period,
  input  logic [2:0]  quotient,
  input  logic [11:0] remainder,
  input  logic [1:0]  mode_in,
  input  logic [4:0]  n_int_in,
  input  logic [15:0] frac_in,
  output logic [1:0]  mode,
  output logic [4:0]  n_int,
  output logic [15:0] frac
);

  localparam logic [16:0] Modulus  = 17'd65521;
  localparam logic [4:0]  IntReset = 5'd24;
  localparam int          IntDelay = 3;

  // ---------------------------------------------------------------------------
  // Triangle
  // ---------------------------------------------------------------------------

  // The offset below W0 grows by the quotient every edge, and by one more
  // wherever the remainder's error passes the period, so that it reaches
  // S = quotient x period + remainder after one half-period and the error is
  // back at zero. The falling half is the rising one mirrored. Each step is
  // registered an edge ahead of the offset, so that no path holds more than
  // two adders at the shortest divider period.
  logic [13:0] offset;
  logic [11:0] count;
  logic [11:0] error;
  logic        falling;
  logic [2:0]  step;
  logic        step_falling;
  logic [12:0] error_sum;
  logic [12:0] remainder_less;
  logic [13:0] error_less;
  logic        carry;

  // remainder - period is registered, so that the error's two sums run side
  // by side; a new word restarts the profile, which covers the one edge in
  // which the register still holds the old word's difference
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) remainder_less <= '0;
    else        remainder_less <= 13'(remainder) - 13'(period);
  end

  assign error_sum  = 13'(error) + 13'(remainder);
  assign error_less = 14'(error) + {remainder_less[12], remainder_less};
  assign carry      = !error_less[13];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset       <= '0;
      count        <= '0;
      error        <= '0;
      falling      <= 1'b1;
      step         <= '0;
      step_falling <= 1'b1;
    end else if (!enable || restart) begin
      offset       <= '0;
      count        <= '0;
      error        <= '0;
      falling      <= 1'b1;
      step         <= '0;
      step_falling <= 1'b1;
    end else begin
      offset       <= step_falling ? offset + 14'(step) : offset - 14'(step);
      error        <= carry ? error_less[11:0] : error_sum[11:0];
      step         <= quotient + 3'(carry);
      step_falling <= falling;
      if (count == period - 12'd1) begin
        count   <= '0;
        falling <= ~falling;
      end else begin
        count   <= count + 12'd1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Word
  // ---------------------------------------------------------------------------

  // W0 - offset as n_int and frac, with one borrow at most since S < 65521.
  // While the profile runs, a word on an integer is given as frac 1, because
  // the modulator clears its stages on a zero HK word, which would throw away
  // up to two cycles of accumulated phase each time the profile passes it.
  // Both differences are formed side by side, the wrapped one as a single sum.
  logic [16:0] frac_less;
  logic [16:0] frac_wrap;
  logic        borrow;
  logic        on_integer;

  assign frac_less  = {1'b0, frac_in} - {3'b0, offset};
  assign frac_wrap  = {1'b0, frac_in} + ~{3'b0, offset} + (Modulus + 17'd1);
  assign borrow     = frac_less[16];
  assign on_integer = (frac_in == {2'b0, offset});

  // The modulator adds n_int to the ratio on the next edge, but a new frac
  // reaches it through the stages and the cancellation delays three edges
  // later. n_int is held back by those three edges, so that a step across an
  // integer moves the ratio's mean by the step alone.
  logic [4:0] n_int_word;
  logic [4:0] n_int_delay [IntDelay];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode       <= '0;
      n_int_word <= IntReset;
      frac       <= '0;
      for (int i = 0; i < IntDelay; i++) n_int_delay[i] <= IntReset;
    end else begin
      mode       <= mode_in;
      n_int_word <= borrow ? n_int_in - 5'd1 : n_int_in;
      frac       <= (enable && on_integer) ? 16'd1 : borrow ? frac_wrap[15:0] : frac_less[15:0];
      n_int_delay[0] <= n_int_word;
      for (int i = 1; i < IntDelay; i++) n_int_delay[i] <= n_int_delay[i-1];
    end
  end

  assign n_int = n_int_delay[IntDelay-1];

endmodule
