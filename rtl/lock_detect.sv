// ============================================================================
// lock_detect.sv   Lock from divider against reference edge counts
// ============================================================================
module lock_detect #(
  parameter int CountWidth  = 18,
  parameter int Tolerance   = 1,
  parameter int LockWindows = 2,
  parameter int LostWindows = 2
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  enable,
  input  logic [3:0]            count_window,
  input  logic [CountWidth-1:0] edge_count,
  output logic                  locked,
  output logic                  lost
);

  // window timer
  logic [15:0] timer;
  logic        window_end;
  logic        running;

  assign window_end = running && (timer == '0);

  // divider edges over the window against its length
  logic [CountWidth-1:0] count_start;
  logic [CountWidth-1:0] count;
  logic [CountWidth-1:0] error;
  logic                  match;

  assign count = edge_count - count_start;
  assign error = count - (CountWidth'(1) << count_window);
  assign match = ($signed(error) <= $signed(CountWidth'(Tolerance)))
              && ($signed(error) >= -$signed(CountWidth'(Tolerance)));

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
        timer       <= (16'(1) << count_window) - 16'(1);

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
        timer <= timer - 16'd1;
      end
    end
  end

endmodule
