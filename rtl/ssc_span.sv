// ============================================================================
// ssc_span.sv   Spread-spectrum span, steps and vctrl headroom check
// ============================================================================
module ssc_span #(
  parameter int DiffWidth = 27
) (
  input  logic                        clk,
  input  logic                        rst_n,

  // register fields
  input  logic [4:0]                  n_int,
  input  logic [15:0]                 frac,
  input  logic [1:0]                  mash_mode,
  input  logic                        ssc_enable,
  input  logic [2:0]                  ssc_depth,
  input  logic [11:0]                 ssc_period,
  input  logic [3:0]                  count_window,

  // band search and sequencer
  input  logic                        search_done,
  input  logic                        search_fail,
  input  logic signed [DiffWidth-1:0] search_residual,
  input  logic                        cal_done,
  output logic [13:0]                 search_offset,
  output logic                        refuse,
  output logic                        research,

  // profile
  output logic                        ssc_on,
  output logic [2:0]                  quotient,
  output logic [11:0]                 remainder
);

  // headroom from vmid in LSB of the word, doc/notes/ssc-vctrl-headroom.md
  localparam logic signed [26:0] HeadroomDown = 27'sd10640;
  localparam logic signed [26:0] HeadroomUp   = 27'sd9938;
  localparam logic [1:0]         ModeHk       = 2'd0;

  // ---------------------------------------------------------------------------
  // Span
  // ---------------------------------------------------------------------------

  // S = depth x floor(W0 x 8389 / 2^23), within depth LSB of W0 x depth / 1000.
  // W0 and the unit are registered in turn, and FREQ is refused while SSC is
  // enabled, so both have settled before an SSC write is taken.
  logic [22:0] word;
  logic [36:0] word_scaled;
  logic [10:0] unit;
  logic [13:0] span;

  assign word_scaled = (37'(word) << 13) + (37'(word) << 7) + (37'(word) << 6)
                     + (37'(word) << 2) + 37'(word);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word <= '0;
      unit <= '0;
    end else begin
      word <= (23'(n_int) << 16) - (23'(n_int) << 4) + 23'(n_int) + 23'(frac);
      unit <= word_scaled[33:23];
    end
  end

  always_comb begin
    case (ssc_depth)
      3'd1:    span = 14'(unit);
      3'd2:    span = 14'(unit) << 1;
      3'd3:    span = (14'(unit) << 1) + 14'(unit);
      3'd4:    span = 14'(unit) << 2;
      3'd5:    span = (14'(unit) << 2) + 14'(unit);
      default: span = '0;
    endcase
  end

  // the search counts at the centre word W0 - S/2
  assign search_offset = ssc_enable ? (span >> 1) : '0;

  // ---------------------------------------------------------------------------
  // Steps, quotient and remainder of S over the half-period
  // ---------------------------------------------------------------------------

  // S is at most 9175 and the period at least 1894, so the quotient is at most 4
  logic [13:0] period_1, period_2, period_3, period_4;
  logic [2:0]  quotient_next;
  logic [13:0] taken;

  assign period_1 = 14'(ssc_period);
  assign period_2 = period_1 << 1;
  assign period_3 = period_2 + period_1;
  assign period_4 = period_1 << 2;

  always_comb begin
    if      (span >= period_4) begin quotient_next = 3'd4; taken = period_4; end
    else if (span >= period_3) begin quotient_next = 3'd3; taken = period_3; end
    else if (span >= period_2) begin quotient_next = 3'd2; taken = period_2; end
    else if (span >= period_1) begin quotient_next = 3'd1; taken = period_1; end
    else                       begin quotient_next = 3'd0; taken = '0;       end
  end

  // ---------------------------------------------------------------------------
  // Found band against the profile
  // ---------------------------------------------------------------------------

  // The fifth count's residual (1/256 count over 2^w cycles) becomes the found
  // band's offset from W0 in LSB: one count is 16 x 65521 / 2^w LSB, taken
  // as 4095 x 256 / 2^w (1.5e-5 low).
  logic signed [39:0] residual_scaled;
  logic signed [39:0] residual_lsb;
  logic signed [25:0] band_offset;
  logic               searched;

  assign residual_scaled = (40'(search_residual) <<< 12) - 40'(search_residual);
  assign residual_lsb    = residual_scaled >>> count_window;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_offset <= '0;
      searched    <= 1'b0;
    end else begin
      if (search_done && !search_fail)
        band_offset <= 26'(residual_lsb - 40'(search_offset));
      searched <= search_done && !search_fail && ssc_enable;
    end
  end

  // The band must tune from vmid down to W0 - S and up to W0 with the drift
  // of a full temperature swing. A refusal clears ssc_enable. Right after a
  // search at the centre word it also restarts the search, which then counts
  // at W0, so that the loop locks at the programmed word with the margins it
  // has without SSC.
  logic signed [26:0] reach_down;
  logic signed [26:0] reach_up;
  logic               headroom;

  assign reach_down = 27'(band_offset) + 27'(span);
  assign reach_up   = -27'(band_offset);
  assign headroom   = (reach_down <= HeadroomDown) && (reach_up <= HeadroomUp);
  assign refuse     = ssc_enable && cal_done && !headroom;
  assign research   = refuse && searched;

  // registered together, so that the profile never starts on a stale step
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ssc_on    <= 1'b0;
      quotient  <= '0;
      remainder <= '0;
    end else begin
      ssc_on    <= ssc_enable && cal_done && headroom && (mash_mode == ModeHk);
      quotient  <= quotient_next;
      remainder <= 12'(span - taken);
    end
  end

endmodule
