// ============================================================================
// lock_detect.sv   Lock from divider against reference edge counts
// ============================================================================
module lock_detect #(
  parameter int CountWidth  = 18,
  parameter int WindowLog2  = 8,
  parameter int LockWindows = 6,
  parameter int LostWindows = 2
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic [CountWidth-1:0] edge_count,
  output logic                  locked,
  output logic                  lost
);

  // The count is sampled on the falling reference edge, which in lock lies
  // 2.3 ns or more from every divider edge, so each window holds exactly as
  // many divider edges as reference cycles. A free-running oscillator slips
  // one edge in 1 / error cycles, so six windows of 256 without a slip refuse
  // any error above 650 ppm, where a tolerance of one count would pass up to
  // 3900 ppm. Each window starts on the sample that ended the last, so that
  // every slip is counted in some window.
  //
  // A sample one edge late at a window boundary makes that window one short
  // and the next one over, so the pair still holds exactly twice the edges.
  // Such a pair does not count towards loss. The same holds for a sampling
  // edge that a skew has moved into the modulator's spread of the divider
  // edge, since each sample is then at most one edge late. A drifting
  // oscillator gives errors of one sign, and its pairs are not exact.
  localparam logic [CountWidth-1:0] WindowEdges = CountWidth'(1) << WindowLog2;
  localparam logic [CountWidth-1:0] PairEdges   = CountWidth'(2) << WindowLog2;

  // window timer
  logic [WindowLog2-1:0] timer;
  logic                  running;
  logic                  window_end;

  assign window_end = running && (timer == '0);

  // divider edges over the window and over the window pair
  logic [CountWidth-1:0] count_start;
  logic [CountWidth-1:0] count_before;
  logic                  match;
  logic                  pair_match;

  assign match      = (edge_count - count_start)  == WindowEdges;
  assign pair_match = (edge_count - count_before) == PairEdges;

  // consecutive windows that agree or differ
  logic [2:0] agree;
  logic [2:0] differ;
  logic       lost_now;

  assign lost_now = locked && (differ != '0) && !pair_match && (differ + 3'd1 >= 3'(LostWindows));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running      <= 1'b0;
      timer        <= '0;
      count_start  <= '0;
      count_before <= '0;
      agree        <= '0;
      differ       <= '0;
      locked       <= 1'b0;
      lost         <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (!enable) begin
        running <= 1'b0;
        agree   <= '0;
        differ  <= '0;
        locked  <= 1'b0;
      end else if (!running || window_end) begin
        running      <= 1'b1;
        count_start  <= edge_count;
        count_before <= count_start;
        timer        <= '1;

        if (window_end && match) begin
          differ <= '0;
          if (agree < 3'(LockWindows)) agree <= agree + 3'd1;
          if (agree + 3'd1 >= 3'(LockWindows)) locked <= 1'b1;
        end else if (window_end) begin
          agree <= '0;
          if ((differ != '0) && pair_match) differ <= 3'd1;
          else if (differ < 3'(LostWindows)) differ <= differ + 3'd1;
          if (lost_now) begin
            locked <= 1'b0;
            lost   <= 1'b1;
          end
        end
      end else begin
        timer <= timer - 1'b1;
      end
    end
  end

endmodule
