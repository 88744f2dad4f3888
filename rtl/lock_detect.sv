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

  // In lock the reference leads the divider by the bleed's offset, so every
  // divider edge falls well after the reference edge that samples the count,
  // and each window holds exactly as many divider edges as reference cycles.
  // A free-running oscillator slips one edge in 1 / error cycles, so six
  // windows of 256 without a slip refuse any error above 650 ppm, where a
  // tolerance of one count would pass up to 3900 ppm.
  localparam logic [CountWidth-1:0] WindowEdges = CountWidth'(1) << WindowLog2;

  // window timer
  logic [WindowLog2-1:0] timer;
  logic                  running;
  logic                  window_end;

  assign window_end = running && (timer == '0);

  // divider edges over the window
  logic [CountWidth-1:0] count_start;
  logic                  match;

  assign match = (edge_count - count_start) == WindowEdges;

  // consecutive windows that agree or differ
  logic [2:0] agree;
  logic [2:0] differ;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running     <= 1'b0;
      timer       <= '0;
      count_start <= '0;
      agree       <= '0;
      differ      <= '0;
      locked      <= 1'b0;
      lost        <= 1'b0;
    end else begin
      lost <= 1'b0;

      if (!enable) begin
        running <= 1'b0;
        agree   <= '0;
        differ  <= '0;
        locked  <= 1'b0;
      end else if (!running || window_end) begin
        running     <= 1'b1;
        count_start <= edge_count;
        timer       <= '1;

        if (window_end && match) begin
          differ <= '0;
          if (agree < 3'(LockWindows)) agree <= agree + 3'd1;
          if (agree + 3'd1 >= 3'(LockWindows)) locked <= 1'b1;
        end else if (window_end) begin
          agree <= '0;
          if (differ < 3'(LostWindows)) differ <= differ + 3'd1;
          if (locked && (differ + 3'd1 >= 3'(LostWindows))) begin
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
