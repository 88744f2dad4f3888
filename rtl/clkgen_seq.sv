// ============================================================================
// clkgen_seq.sv   Start-up, calibration and lock sequencer
// ============================================================================
module clkgen_seq #(
  parameter int LockTimeout = 2500
) (
  input  logic       clk,
  input  logic       rst_n,

  // control fields
  input  logic       enable,
  input  logic       restart,
  input  logic       band_override,
  input  logic       auto_recal,
  input  logic [3:0] band_set,
  input  logic       icp_override,
  input  logic [1:0] icp_set,
  input  logic [7:0] bias_wait,
  input  logic [7:0] settle_wait,

  // band search and lock detector
  output logic       search_run,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [3:0] search_band,
  input  logic [3:0] band_found,
  output logic       lock_run,
  input  logic       lock_seen,
  input  logic       lock_lost,

  // analog controls
  output logic [3:0] band,
  output logic [1:0] icp_sel,
  output logic       bias_en,
  output logic       vco_en,
  output logic       div_en,
  output logic       pump_en,
  output logic       preset,
  output logic       vco_start,
  output logic       modulator_run,

  // status
  output logic [2:0] state,
  output logic       busy,
  output logic       locked,
  output logic       lost_lock_event,
  output logic       cal_done,
  output logic       cal_fail,
  output logic       lock_fail
);

  localparam logic [2:0] StateOff      = 3'd0;
  localparam logic [2:0] StateBiasWait = 3'd1;
  localparam logic [2:0] StateSearch   = 3'd2;
  localparam logic [2:0] StateSettle   = 3'd3;
  localparam logic [2:0] StateLocking  = 3'd4;
  localparam logic [2:0] StateLocked   = 3'd5;
  localparam logic [2:0] StateCalFail  = 3'd6;
  localparam logic [2:0] StateLockFail = 3'd7;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  logic [2:0]  state_next;
  logic [11:0] timer;
  logic [11:0] timer_next;
  logic        timer_done;

  assign timer_done = (timer == '0);

  always_comb begin
    state_next = state;
    timer_next = timer_done ? timer : timer - 12'd1;

    case (state)
      StateOff: begin
        if (enable) begin
          state_next = StateBiasWait;
          timer_next = {bias_wait, 4'b0000};
        end
      end

      StateBiasWait: begin
        if (timer_done) begin
          state_next = band_override ? StateSettle : StateSearch;
          timer_next = 12'(settle_wait);
        end
      end

      StateSearch: begin
        if (search_done) begin
          state_next = search_fail ? StateCalFail : StateSettle;
          timer_next = 12'(settle_wait);
        end
      end

      StateSettle: begin
        if (timer_done) begin
          state_next = StateLocking;
          timer_next = 12'(LockTimeout - 1);
        end
      end

      StateLocking: begin
        if (lock_seen)       state_next = StateLocked;
        else if (timer_done) state_next = StateLockFail;
      end

      StateLocked: begin
        if (lock_lost && auto_recal) begin
          state_next = StateBiasWait;
          timer_next = '0;
        end else if (lock_lost) begin
          state_next = StateLocking;
          timer_next = 12'(LockTimeout - 1);
        end
      end

      default: ;
    endcase

    // A restart passes through the bias wait for one cycle with the bias
    // kept on, so that the band search starts afresh. It is ignored until
    // the bias wait has ended, because it would cut the wait short and the
    // search or the loop would then start on unsettled bias lines.
    if (restart && (state != StateOff) && (state != StateBiasWait)) begin
      state_next = StateBiasWait;
      timer_next = '0;
    end

    if (!enable) begin
      state_next = StateOff;
      timer_next = '0;
    end
  end

  // ---------------------------------------------------------------------------
  // State and decoded outputs
  // ---------------------------------------------------------------------------

  logic loop_closed;
  logic searching;

  assign loop_closed = (state_next == StateLocking) || (state_next == StateLocked);
  assign searching   = (state_next == StateSearch);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= StateOff;
      timer           <= '0;
      search_run      <= 1'b0;
      lock_run        <= 1'b0;
      bias_en         <= 1'b0;
      vco_en          <= 1'b0;
      div_en          <= 1'b0;
      pump_en         <= 1'b0;
      preset          <= 1'b0;
      vco_start       <= 1'b0;
      modulator_run   <= 1'b0;
      busy            <= 1'b0;
      locked          <= 1'b0;
      lost_lock_event <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
      lock_fail       <= 1'b0;
    end else begin
      state           <= state_next;
      timer           <= timer_next;
      search_run      <= searching;
      lock_run        <= loop_closed;
      bias_en         <= (state_next != StateOff);
      vco_en          <= (state_next != StateOff);
      div_en          <= (state_next != StateOff);
      pump_en         <= loop_closed;
      preset          <= (state_next != StateOff) && !loop_closed;
      // The one-cycle bias wait of a restart leaves the filter bypass
      // open, because the bias lines have long settled by then.
      vco_start       <= (state_next == StateBiasWait) && ((state == StateOff) || vco_start);
      modulator_run   <= (state_next == StateSettle) || loop_closed
                      || (state_next == StateLockFail);
      busy            <= searching;
      locked          <= (state_next == StateLocked);
      lost_lock_event <= (state == StateLocked) && lock_lost;
      cal_fail        <= (state_next == StateCalFail);
      lock_fail       <= (state_next == StateLockFail);

      // cleared whenever the sequence starts over, with or without a search
      if ((state_next == StateOff) || (state_next == StateBiasWait)) cal_done <= 1'b0;
      else if ((state == StateSearch) && search_done && !search_fail) cal_done <= 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Band and pump current
  // ---------------------------------------------------------------------------

  always_comb begin
    if (state == StateSearch) band = search_band;
    else if (band_override)   band = band_set;
    else                      band = band_found;
  end

  always_comb begin
    if (icp_override)        icp_sel = icp_set;
    else if (band <= 4'd9)   icp_sel = 2'b01;
    else                     icp_sel = 2'b10;
  end

endmodule
