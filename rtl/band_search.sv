// ============================================================================
// band_search.sv   Binary search of the oscillator band
// ============================================================================
module band_search #(
  parameter int CountWidth = 18
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         run,
  input  logic [3:0]                   count_window,
  input  logic [7:0]                   settle_wait,
  input  logic [4:0]                   n_int,
  input  logic [15:0]                  frac,
  input  logic [13:0]                  offset,
  input  logic [CountWidth-1:0]        edge_count,
  output logic [3:0]                   band,
  output logic [3:0]                   band_found,
  output logic signed [CountWidth+8:0] residual,
  output logic                         done,
  output logic                         fail
);

  localparam int Fraction  = 8;
  localparam int DiffWidth = CountWidth + Fraction + 1;

  typedef enum logic [2:0] {
    Idle    = 3'd0,
    Wake    = 3'd1,
    Settle  = 3'd2,
    Count   = 3'd3,
    Scale   = 3'd4,
    Decide  = 3'd5,
    Done    = 3'd6
  } phase_t;

  // ---------------------------------------------------------------------------
  // Count against the word
  // ---------------------------------------------------------------------------

  // The divider runs at 16 during the search, so a window of 2^w reference
  // cycles expects E = 2^w W / (16 x 65521) edges for the whole word
  // W = n_int x 65521 + frac - offset, where the offset moves the search to
  // the spread-spectrum profile's centre word. E is
  // formed with 8 fraction bits from 1/65521 ~ 2^-16 (1 + 15 x 2^-16), and
  // lies within 0.04 counts of the exact value for every word and window.
  // Word, E, count and difference are registered in turn, so that no path
  // holds more than two adders. The word cannot change during a search.
  logic [CountWidth-1:0]       count_start;
  logic [CountWidth-1:0]       count;
  logic [22:0]                 word;
  logic [22:0]                 word_adjusted;
  logic [DiffWidth-1:0]        expected;
  logic signed [DiffWidth-1:0] diff;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word     <= '0;
      expected <= '0;
    end else begin
      word     <= (23'(n_int) << 16) - (23'(n_int) << 4) + 23'(n_int) + 23'(frac) - 23'(offset);
      expected <= DiffWidth'((38'(word_adjusted) << count_window) >> (20 - Fraction));
    end
  end

  assign word_adjusted = word + 23'(((27'(word) << 4) - 27'(word)) >> 16);

  // ---------------------------------------------------------------------------
  // Search steps
  // ---------------------------------------------------------------------------

  // Steps 0 to 3 try one bit each, MSB first, and keep it when the band is
  // still too fast (a larger band is a lower frequency). Step 4 counts the
  // neighbour of the last band tried, so that the pair around the word has
  // a count each.
  phase_t      phase;
  logic [2:0]  step;
  logic [15:0] timer;
  logic [3:0]  result;
  logic        faster;

  assign faster = (diff > 0);

  // last band tried in step 3 and its count
  logic [3:0]                  band_first;
  logic signed [DiffWidth-1:0] diff_first;
  logic                        first_is_low;

  // pair around the word, low band = higher frequency
  logic [3:0]                  band_low;
  logic signed [DiffWidth-1:0] diff_low;
  logic signed [DiffWidth-1:0] diff_high;
  logic [DiffWidth-1:0]        distance_low;
  logic [DiffWidth-1:0]        distance_high;
  logic signed [DiffWidth-1:0] band_step;
  logic                        keep_low;
  logic                        beyond_top;
  logic                        beyond_bottom;

  assign band_low      = first_is_low ? band_first : band;
  assign diff_low      = first_is_low ? diff_first : diff;
  assign diff_high     = first_is_low ? diff       : diff_first;
  assign distance_low  = (diff_low  < 0) ? DiffWidth'(-diff_low)  : DiffWidth'(diff_low);
  assign distance_high = (diff_high < 0) ? DiffWidth'(-diff_high) : DiffWidth'(diff_high);
  assign band_step     = diff_low - diff_high;

  // fifth count
  assign keep_low      = (distance_low <= distance_high);
  assign beyond_top    = (band_low == 4'd0)  && (-diff_low > band_step);
  assign beyond_bottom = (band_low == 4'd14) && (diff_high > band_step);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= Idle;
      step         <= '0;
      timer        <= '0;
      result       <= '0;
      band         <= 4'd8;
      band_found   <= '0;
      residual     <= '0;
      band_first   <= '0;
      diff_first   <= '0;
      first_is_low <= 1'b0;
      count_start  <= '0;
      count        <= '0;
      diff         <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else if (!run) begin
      phase <= Idle;
      done  <= 1'b0;
    end else begin
      case (phase)
        Idle: begin
          step        <= '0;
          result      <= '0;
          band        <= 4'd8;
          count_start <= edge_count;
          timer       <= (16'(1) << count_window) - 16'd1;
          done        <= 1'b0;
          fail        <= 1'b0;
          phase       <= Wake;
        end

        // The first count waits for the oscillator, which starts some time
        // after the bias, so that no window is cut short by its start. A
        // whole window with no divider edge is a dead oscillator.
        Wake: begin
          if (edge_count != count_start) begin
            timer <= 16'(settle_wait);
            phase <= Settle;
          end else if (timer == '0) begin
            count <= '0;
            phase <= Decide;
          end else begin
            timer <= timer - 16'd1;
          end
        end

        Settle: begin
          if (timer == '0) begin
            count_start <= edge_count;
            timer       <= (16'(1) << count_window) - 16'd1;
            phase       <= Count;
          end else begin
            timer <= timer - 16'd1;
          end
        end

        Count: begin
          if (timer != '0) begin
            timer <= timer - 16'd1;
          end else begin
            count <= edge_count - count_start;
            phase <= Scale;
          end
        end

        Scale: begin
          diff  <= $signed({1'b0, count, Fraction'(0)} - expected);
          phase <= Decide;
        end

        Decide: begin
          if (count == '0) begin
            fail  <= 1'b1;
            done  <= 1'b1;
            phase <= Done;
          end else if (step < 3'd3) begin
            if (faster) result <= band;
            band  <= (faster ? band : result) | (4'd4 >> step);
            step  <= step + 3'd1;
            timer <= 16'(settle_wait);
            phase <= Settle;
          end else if (step == 3'd3) begin
            band_first   <= band;
            diff_first   <= diff;
            first_is_low <= faster && (band != 4'd15);
            band         <= (faster && (band != 4'd15)) ? band + 4'd1 : band - 4'd1;
            step         <= 3'd4;
            timer        <= 16'(settle_wait);
            phase        <= Settle;
          end else begin
            band_found <= keep_low ? band_low : band_low + 4'd1;
            residual   <= keep_low ? diff_low : diff_high;
            band       <= keep_low ? band_low : band_low + 4'd1;
            fail       <= beyond_top || beyond_bottom;
            done       <= 1'b1;
            phase      <= Done;
          end
        end

        default: begin
          done <= 1'b0;
        end
      endcase
    end
  end

endmodule
