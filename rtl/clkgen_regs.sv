// ============================================================================
// clkgen_regs.sv   APB register block on the reference clock
// ============================================================================
module clkgen_regs (
  input  logic        clk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control fields
  output logic        enable,
  output logic        restart,
  output logic [1:0]  mash_mode,
  output logic        band_override,
  output logic        auto_recal,
  output logic [4:0]  n_int,
  output logic [15:0] frac,
  output logic [3:0]  band_set,
  output logic        icp_override,
  output logic [1:0]  icp_sel,
  output logic [1:0]  bleed_sel,
  output logic [7:0]  bias_wait,
  output logic [7:0]  settle_wait,
  output logic [3:0]  count_window,
  output logic        ssc_enable,
  output logic [2:0]  ssc_depth,
  output logic [11:0] ssc_period,

  // status from the sequencer
  input  logic        busy,
  input  logic        locked,
  input  logic        lost_lock_event,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic        lock_fail,
  input  logic [2:0]  state,
  input  logic [3:0]  band,
  input  logic [3:0]  band_found,

  // spread-spectrum profile
  input  logic        ssc_refuse,
  input  logic        ssc_active
);

  // ---------------------------------------------------------------------------
  // Register map
  // ---------------------------------------------------------------------------

  // offsets
  localparam logic [4:0] AddressCtrl   = 5'h00;
  localparam logic [4:0] AddressFreq   = 5'h04;
  localparam logic [4:0] AddressBand   = 5'h08;
  localparam logic [4:0] AddressPump   = 5'h0C;
  localparam logic [4:0] AddressStatus = 5'h10;
  localparam logic [4:0] AddressTiming = 5'h14;
  localparam logic [4:0] AddressSsc    = 5'h18;
  localparam logic [4:0] AddressLast   = AddressSsc;

  // CTRL bits
  localparam int CtrlEnable       = 0;
  localparam int CtrlRestart      = 1;
  localparam int CtrlModeLow      = 2;
  localparam int CtrlBandOverride = 4;
  localparam int CtrlAutoRecal    = 5;

  // FREQ bits
  localparam int FreqFracLow = 0;
  localparam int FreqIntLow  = 16;

  // BAND bits
  localparam int BandSetLow   = 0;
  localparam int BandLow      = 0;
  localparam int BandFoundLow = 4;

  // PUMP bits
  localparam int PumpOverride = 0;
  localparam int PumpIcpLow   = 1;
  localparam int PumpBleedLow = 3;

  // STATUS bits
  localparam int StatusLocked    = 0;
  localparam int StatusLostLock  = 1;
  localparam int StatusCalDone   = 2;
  localparam int StatusCalFail   = 3;
  localparam int StatusLockFail  = 4;
  localparam int StatusWordError = 5;
  localparam int StatusStateLow  = 8;

  // TIMING bits
  localparam int TimingBiasLow   = 0;
  localparam int TimingSettleLow = 8;
  localparam int TimingWindowLow = 16;

  // SSC bits
  localparam int SscEnable    = 0;
  localparam int SscDepthLow  = 4;
  localparam int SscActive    = 8;
  localparam int SscPeriodLow = 16;

  // legal values
  localparam logic [1:0]  ModeHk       = 2'd0;
  localparam logic [4:0]  IntMin       = 5'd19;
  localparam logic [4:0]  IntMax       = 5'd27;
  localparam logic [15:0] HkFracMax    = 16'd65520;
  localparam logic [2:0]  DepthMin     = 3'd1;
  localparam logic [2:0]  DepthMax     = 3'd5;
  localparam logic [11:0] PeriodMin    = 12'd1894;
  localparam logic [11:0] PeriodMax    = 12'd2083;

  // reset values
  localparam logic [4:0] IntReset    = 5'd24;
  localparam logic [3:0] BandReset   = 4'd8;
  localparam logic [1:0] IcpReset    = 2'b10;
  // 640 cycles (5.1 us): the pump's filtered gate lines settle at slow before
  // preset falls, also when band_override skips the search
  localparam logic [7:0] BiasReset   = 8'd40;
  localparam logic [7:0] SettleReset = 8'd13;
  localparam logic [3:0] WindowReset = 4'd8;

  // ---------------------------------------------------------------------------
  // Transfer decode
  // ---------------------------------------------------------------------------

  // Every check is made in the setup phase and registered, so prdata and
  // pslverr come from flip-flops in the access phase with no wait state.
  logic setup;
  logic access;

  assign setup  = psel & ~penable;
  assign access = psel &  penable;
  assign pready = 1'b1;

  // field values of the write
  logic        new_enable;
  logic [1:0]  new_mode;
  logic        new_override;
  logic [4:0]  new_int;
  logic [15:0] new_frac;
  logic        new_ssc;
  logic [2:0]  new_depth;
  logic [11:0] new_period;

  assign new_enable   = pwdata[CtrlEnable];
  assign new_mode     = pwdata[CtrlModeLow +: 2];
  assign new_override = pwdata[CtrlBandOverride];
  assign new_int      = pwdata[FreqIntLow  +: 5];
  assign new_frac     = pwdata[FreqFracLow +: 16];
  assign new_ssc      = pwdata[SscEnable];
  assign new_depth    = pwdata[SscDepthLow  +: 3];
  assign new_period   = pwdata[SscPeriodLow +: 12];

  // refusals
  logic reserved;
  logic word_refused;
  logic busy_refused;

  assign reserved = (paddr[1:0] != 2'b00) || (paddr > AddressLast);

  // An HK word counts 65521ths, so frac 65521 to 65535 is refused in HK
  // mode, both when it is written and when HK mode is enabled over it. The
  // conventional and dithered words count 65536ths and take every frac.
  logic int_refused;
  logic frac_refused;
  logic mode_refused;

  assign int_refused  = (paddr == AddressFreq) && ((new_int < IntMin) || (new_int > IntMax));
  assign frac_refused = (paddr == AddressFreq) && (mash_mode == ModeHk) && (new_frac > HkFracMax);
  assign mode_refused = (paddr == AddressCtrl) && new_enable && (new_mode == ModeHk)
                     && (frac > HkFracMax);

  // SSC acts in HK mode and needs the band search's count, so it is refused
  // in another mode or with band_override, and neither can be set while it
  // is enabled. FREQ is refused while it is enabled, since the span and the
  // headroom were checked for the word held.
  logic        ssc_refused;
  logic [22:0] whole_word;
  logic [22:0] floor_limit;

  assign whole_word = (23'(n_int) << 16) - (23'(n_int) << 4) + 23'(n_int) + 23'(frac);

  // smallest W0 whose profile W0 - S stays at or above 23.2 x 65521
  always_comb begin
    case (new_depth)
      3'd1:    floor_limit = 23'd1521609;
      3'd2:    floor_limit = 23'd1523134;
      3'd3:    floor_limit = 23'd1524660;
      3'd4:    floor_limit = 23'd1526192;
      3'd5:    floor_limit = 23'd1527723;
      default: floor_limit = '1;
    endcase
  end

  assign ssc_refused = ((paddr == AddressSsc) && new_ssc
                        && ((mash_mode != ModeHk) || band_override
                         || (new_depth < DepthMin) || (new_depth > DepthMax)
                         || (new_period < PeriodMin) || (new_period > PeriodMax)
                         || (whole_word < floor_limit)))
                    || ((paddr == AddressCtrl) && ssc_enable && new_enable
                        && ((new_mode != ModeHk) || new_override))
                    || ((paddr == AddressFreq) && ssc_enable);

  assign word_refused = pwrite && !reserved
                     && (int_refused || frac_refused || mode_refused || ssc_refused);

  // While the search runs, every write that it reads is refused. A CTRL
  // write that clears enable is taken, so that the block can always be
  // turned off.
  assign busy_refused = pwrite && busy
                     && ((paddr == AddressFreq)
                      || (paddr == AddressTiming)
                      || (paddr == AddressSsc)
                      || ((paddr == AddressCtrl) && new_enable && (new_mode != mash_mode)));

  // registered decision
  logic word_refused_q;
  logic write_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pslverr        <= 1'b0;
      word_refused_q <= 1'b0;
      write_q        <= 1'b0;
    end else begin
      pslverr        <= setup & (reserved | word_refused | busy_refused);
      word_refused_q <= setup & word_refused;
      write_q        <= setup & pwrite & ~(reserved | word_refused | busy_refused);
    end
  end

  logic write;

  assign write = access & write_q;

  // ---------------------------------------------------------------------------
  // Writable registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      restart       <= 1'b0;
      mash_mode     <= '0;
      band_override <= 1'b0;
      auto_recal    <= 1'b0;
      n_int         <= IntReset;
      frac          <= '0;
      band_set      <= BandReset;
      icp_override  <= 1'b0;
      icp_sel       <= IcpReset;
      bleed_sel     <= '0;
      bias_wait     <= BiasReset;
      settle_wait   <= SettleReset;
      count_window  <= WindowReset;
      ssc_enable    <= 1'b0;
      ssc_depth     <= '0;
      ssc_period    <= '0;
    end else begin
      restart <= 1'b0;

      if (write) begin
        case (paddr)
          AddressCtrl: begin
            enable        <= pwdata[CtrlEnable];
            restart       <= pwdata[CtrlRestart];
            mash_mode     <= pwdata[CtrlModeLow +: 2];
            band_override <= pwdata[CtrlBandOverride];
            auto_recal    <= pwdata[CtrlAutoRecal];
          end
          AddressFreq: begin
            frac  <= pwdata[FreqFracLow +: 16];
            n_int <= pwdata[FreqIntLow  +: 5];
          end
          AddressBand: begin
            band_set <= pwdata[BandSetLow +: 4];
          end
          AddressPump: begin
            icp_override <= pwdata[PumpOverride];
            icp_sel      <= pwdata[PumpIcpLow   +: 2];
            bleed_sel    <= pwdata[PumpBleedLow +: 2];
          end
          AddressTiming: begin
            bias_wait    <= pwdata[TimingBiasLow   +: 8];
            settle_wait  <= pwdata[TimingSettleLow +: 8];
            count_window <= pwdata[TimingWindowLow +: 4];
          end
          AddressSsc: begin
            ssc_enable <= new_ssc;
            ssc_depth  <= new_depth;
            ssc_period <= new_period;
          end
          default: ;
        endcase
      end

      // a profile that the found band cannot hold is switched off
      if (ssc_refuse) ssc_enable <= 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Sticky status bits
  // ---------------------------------------------------------------------------

  // a new event wins over a clear in the same cycle
  logic lost_lock;
  logic word_error;
  logic status_write;

  assign status_write = write && (paddr == AddressStatus);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost_lock  <= 1'b0;
      word_error <= 1'b0;
    end else begin
      if (lost_lock_event)                                lost_lock <= 1'b1;
      else if (status_write && pwdata[StatusLostLock])    lost_lock <= 1'b0;

      if ((access && word_refused_q) || ssc_refuse)       word_error <= 1'b1;
      else if (status_write && pwdata[StatusWordError])   word_error <= 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Read data
  // ---------------------------------------------------------------------------

  logic [31:0] read_value;

  always_comb begin
    read_value = '0;
    case (paddr)
      AddressCtrl: begin
        read_value[CtrlEnable]         = enable;
        read_value[CtrlModeLow +: 2]   = mash_mode;
        read_value[CtrlBandOverride]   = band_override;
        read_value[CtrlAutoRecal]      = auto_recal;
      end
      AddressFreq: begin
        read_value[FreqFracLow +: 16]  = frac;
        read_value[FreqIntLow  +: 5]   = n_int;
      end
      AddressBand: begin
        read_value[BandLow      +: 4]  = band;
        read_value[BandFoundLow +: 4]  = band_found;
      end
      AddressPump: begin
        read_value[PumpOverride]       = icp_override;
        read_value[PumpIcpLow   +: 2]  = icp_sel;
        read_value[PumpBleedLow +: 2]  = bleed_sel;
      end
      AddressStatus: begin
        read_value[StatusLocked]       = locked;
        read_value[StatusLostLock]     = lost_lock;
        read_value[StatusCalDone]      = cal_done;
        read_value[StatusCalFail]      = cal_fail;
        read_value[StatusLockFail]     = lock_fail;
        read_value[StatusWordError]    = word_error;
        read_value[StatusStateLow +: 3] = state;
      end
      AddressTiming: begin
        read_value[TimingBiasLow   +: 8] = bias_wait;
        read_value[TimingSettleLow +: 8] = settle_wait;
        read_value[TimingWindowLow +: 4] = count_window;
      end
      AddressSsc: begin
        read_value[SscEnable]           = ssc_enable;
        read_value[SscDepthLow  +: 3]   = ssc_depth;
        read_value[SscActive]           = ssc_active;
        read_value[SscPeriodLow +: 12]  = ssc_period;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                    prdata <= '0;
    else if (setup && !pwrite && !reserved) prdata <= read_value;
    else                           prdata <= '0;
  end

endmodule
