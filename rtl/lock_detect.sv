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
  input  logic [CountWidth-1:0] count_fall,
  input  logic [CountWidth-1:0] count_rise,
  output logic                  locked,
  output logic                  lost
);

  // The falling reference edge lies 2.3 ns or more from every divider edge
  // in lock, so each window holds exactly as many divider edges as reference
  // cycles. A free-running oscillator slips one edge in 1 / error cycles, so
  // six windows of 256 without a slip refuse any error above 650 ppm, where a
  // tolerance of one count would pass up to 3900 ppm.
  //
  // The same windows are also counted on the rising edge, and lock holds
  // while either edge holds it. The modulator spreads the divider edge over
  // about 1.3 ns, so a sampling edge that a skew has moved into that spread
  // reads about half its windows one count off, while the other edge, half a
  // period away, still reads them exactly. Both edges see every slip of a
  // free-running oscillator, so the 650 ppm bound stands.
  //
  // A window starts on the sample after the one that ended the last, so one
  // late sample makes one window inexact, never two.
  localparam logic [CountWidth-1:0] WindowEdges = CountWidth'(1) << WindowLog2;
  localparam int                    Edges       = 2;

  // window timer
  logic [WindowLog2-1:0] timer;
  logic                  running;
  logic                  window_end;

  assign window_end = running && (timer == '0);

  // divider edges over the window, on each reference edge
  logic [CountWidth-1:0] count       [Edges];
  logic [CountWidth-1:0] count_start [Edges];
  logic [Edges-1:0]      match;

  assign count[0] = count_fall;
  assign count[1] = count_rise;

  for (genvar i = 0; i < Edges; i++) begin : g_match
    assign match[i] = (count[i] - count_start[i]) == WindowEdges;
  end

  // consecutive windows that agree or differ, and lock, on each edge
  logic [2:0]       agree  [Edges];
  logic [2:0]       differ [Edges];
  logic [Edges-1:0] held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      timer   <= '0;
      held    <= '0;
      for (int i = 0; i < Edges; i++) begin
        count_start[i] <= '0;
        agree[i]       <= '0;
        differ[i]      <= '0;
      end
    end else if (!enable) begin
      running <= 1'b0;
      held    <= '0;
      for (int i = 0; i < Edges; i++) begin
        agree[i]  <= '0;
        differ[i] <= '0;
      end
    end else if (!running) begin
      running <= 1'b1;
      timer   <= '1;
      for (int i = 0; i < Edges; i++) count_start[i] <= count[i];
    end else if (window_end) begin
      running <= 1'b0;
      for (int i = 0; i < Edges; i++) begin
        if (match[i]) begin
          differ[i] <= '0;
          if (agree[i] < 3'(LockWindows))          agree[i] <= agree[i] + 3'd1;
          if (agree[i] + 3'd1 >= 3'(LockWindows))  held[i]  <= 1'b1;
        end else begin
          agree[i] <= '0;
          if (differ[i] < 3'(LostWindows))         differ[i] <= differ[i] + 3'd1;
          if (differ[i] + 3'd1 >= 3'(LostWindows)) held[i]   <= 1'b0;
        end
      end
    end else begin
      timer <= timer - 1'b1;
    end
  end

  // locked while either edge holds lock, lost for one cycle when neither does
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked <= 1'b0;
      lost   <= 1'b0;
    end else begin
      locked <= |held;
      lost   <= locked && !(|held) && enable;
    end
  end

endmodule
