// ============================================================================
// clkgen_ctrl.sv   Top of the clock generator logic
// ============================================================================
module clkgen_ctrl (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        div_clk,
  output logic [3:0]  p,
  output logic [3:0]  band,
  output logic [1:0]  icp_sel,
  output logic [1:0]  bleed_sel,
  output logic        bias_en,
  output logic        vco_en,
  output logic        div_en,
  output logic        pump_en,
  output logic        preset,
  output logic        vco_start,
  output logic        locked
);

  localparam int CountWidth = 18;
  localparam int DiffWidth  = CountWidth + 9;
  localparam int WordWidth  = 51;

  // ---------------------------------------------------------------------------
  // Resets
  // ---------------------------------------------------------------------------

  // asserted at once, released on the second edge of each clock
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  logic [1:0] div_reset_sync;
  logic       div_rst_n;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) div_reset_sync <= '0;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign div_rst_n = div_reset_sync[1];

  // The modulator is held in reset (ratio 16) while the loop is open for the
  // band search. Its run bit is a reference-domain flip-flop that is cleared
  // by rst_n, so it serves as the asynchronous reset of its own synchroniser.
  logic       modulator_run;
  logic [1:0] mash_reset_sync;
  logic       mash_rst_n;

  always_ff @(posedge div_clk or negedge modulator_run)
    if (!modulator_run) mash_reset_sync <= '0;
    else                mash_reset_sync <= {mash_reset_sync[0], 1'b1};

  assign mash_rst_n = mash_reset_sync[1];

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  logic        enable;
  logic        restart;
  logic [1:0]  mash_mode;
  logic        band_override;
  logic        auto_recal;
  logic [4:0]  n_int;
  logic [15:0] frac;
  logic [3:0]  band_set;
  logic        icp_override;
  logic [1:0]  icp_set;
  logic [7:0]  bias_wait;
  logic [7:0]  settle_wait;
  logic [3:0]  count_window;
  logic        ssc_enable;
  logic [2:0]  ssc_depth;
  logic [11:0] ssc_period;

  logic        busy;
  logic        lost_lock_event;
  logic        cal_done;
  logic        cal_fail;
  logic        lock_fail;
  logic [2:0]  state;
  logic [3:0]  band_found;
  logic        ssc_refuse;
  logic        ssc_on;

  clkgen_regs u_regs (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .enable          (enable),
    .restart         (restart),
    .mash_mode       (mash_mode),
    .band_override   (band_override),
    .auto_recal      (auto_recal),
    .n_int           (n_int),
    .frac            (frac),
    .band_set        (band_set),
    .icp_override    (icp_override),
    .icp_sel         (icp_set),
    .bleed_sel       (bleed_sel),
    .bias_wait       (bias_wait),
    .settle_wait     (settle_wait),
    .count_window    (count_window),
    .ssc_enable      (ssc_enable),
    .ssc_depth       (ssc_depth),
    .ssc_period      (ssc_period),
    .busy            (busy),
    .locked          (locked),
    .lost_lock_event (lost_lock_event),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .lock_fail       (lock_fail),
    .state           (state),
    .band            (band),
    .band_found      (band_found),
    .ssc_refuse      (ssc_refuse),
    .ssc_active      (ssc_on)
  );

  // ---------------------------------------------------------------------------
  // Divider edge count, div_clk to ref_clk
  // ---------------------------------------------------------------------------

  logic [CountWidth-1:0] edge_binary;
  logic [CountWidth-1:0] edge_binary_next;
  logic [CountWidth-1:0] edge_gray;

  assign edge_binary_next = edge_binary + CountWidth'(1);

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      edge_binary <= '0;
      edge_gray   <= '0;
    end else begin
      edge_binary <= edge_binary_next;
      edge_gray   <= edge_binary_next ^ (edge_binary_next >> 1);
    end
  end

  // Only the Gray code crosses, one bit changes a divider edge. It is
  // sampled on the falling reference edge, which in lock lies 2.3 ns or more
  // from every divider edge, and the half cycle to the rising edge lets the
  // first flop settle while the loop is open.
  logic [CountWidth-1:0] gray_fall;
  logic [CountWidth-1:0] gray_sync;
  logic [CountWidth-1:0] edge_count;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) gray_fall <= '0;
    else            gray_fall <= edge_gray;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) gray_sync <= '0;
    else            gray_sync <= gray_fall;

  for (genvar i = 0; i < CountWidth; i++) begin : g_binary
    assign edge_count[i] = ^gray_sync[CountWidth-1:i];
  end

  // ---------------------------------------------------------------------------
  // Word, ref_clk to div_clk
  // ---------------------------------------------------------------------------

  // The sent word is held until the divider side returns the toggle, so the
  // receiving register samples a settled bus. It carries the profile's
  // enable and steps with the modulator word.
  localparam logic [WordWidth-1:0] WordReset = {28'd0, 2'd0, 5'd24, 16'd0};

  logic [WordWidth-1:0] word;
  logic [WordWidth-1:0] word_sent;
  logic                 request;
  logic [1:0]           acknowledge_sync;
  logic                 acknowledge;
  logic [2:0]           ssc_quotient;
  logic [11:0]          ssc_remainder;

  assign word = {ssc_on, ssc_period, ssc_quotient, ssc_remainder, mash_mode, n_int, frac};

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      word_sent        <= WordReset;
      request          <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if ((acknowledge_sync[1] == request) && (word != word_sent)) begin
        word_sent <= word;
        request   <= ~request;
      end
    end
  end

  logic [2:0]           request_sync;
  logic [WordWidth-1:0] word_div;
  logic                 word_new;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      request_sync <= '0;
      word_div     <= WordReset;
      word_new     <= 1'b0;
    end else begin
      request_sync <= {request_sync[1:0], request};
      word_new     <= (request_sync[2] != request_sync[1]);
      if (request_sync[2] != request_sync[1]) word_div <= word_sent;
    end
  end

  assign acknowledge = request_sync[2];

  // ---------------------------------------------------------------------------
  // Spread-spectrum profile and modulator
  // ---------------------------------------------------------------------------

  // Every new word restarts the profile from W0. While SSC is enabled only
  // the SSC fields can change, since FREQ and the mode are refused.
  logic [1:0]  profile_mode;
  logic [4:0]  profile_int;
  logic [15:0] profile_frac;

  ssc_profile u_profile (
    .clk       (div_clk),
    .rst_n     (div_rst_n),
    .enable    (word_div[50]),
    .restart   (word_new),
    .period    (word_div[49:38]),
    .quotient  (word_div[37:35]),
    .remainder (word_div[34:23]),
    .mode_in   (word_div[22:21]),
    .n_int_in  (word_div[20:16]),
    .frac_in   (word_div[15:0]),
    .mode      (profile_mode),
    .n_int     (profile_int),
    .frac      (profile_frac)
  );

  // p carries the ratio's low bits, the top bit is always set
  logic [4:0] ratio;
  logic       unused_ratio;

  assign unused_ratio = ^ratio;

  hk_mash u_mash (
    .clk   (div_clk),
    .rst_n (mash_rst_n),
    .mode  (profile_mode),
    .n_int (profile_int),
    .frac  (profile_frac),
    .ratio (ratio),
    .p     (p)
  );

  // ---------------------------------------------------------------------------
  // Band search, lock detector and sequencer
  // ---------------------------------------------------------------------------

  logic        search_run;
  logic        search_done;
  logic        search_fail;
  logic [3:0]  search_band;
  logic        lock_run;
  logic        lock_seen;
  logic        lock_lost;
  logic [15:0] search_frac;
  logic [13:0] search_offset;
  logic signed [DiffWidth-1:0] search_residual;
  logic        search_again;

  // an integer-mode word is searched without its fraction
  assign search_frac = (mash_mode == 2'd3) ? 16'd0 : frac;

  band_search #(.CountWidth(CountWidth)) u_search (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .run          (search_run),
    .count_window (count_window),
    .settle_wait  (settle_wait),
    .n_int        (n_int),
    .frac         (search_frac),
    .offset       (search_offset),
    .edge_count   (edge_count),
    .band         (search_band),
    .band_found   (band_found),
    .residual     (search_residual),
    .done         (search_done),
    .fail         (search_fail)
  );

  lock_detect #(.CountWidth(CountWidth)) u_lock (
    .clk          (ref_clk),
    .rst_n        (ref_rst_n),
    .enable       (lock_run),
    .edge_count   (edge_count),
    .locked       (lock_seen),
    .lost         (lock_lost)
  );

  ssc_span #(.DiffWidth(DiffWidth)) u_span (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .n_int           (n_int),
    .frac            (frac),
    .mash_mode       (mash_mode),
    .ssc_enable      (ssc_enable),
    .ssc_depth       (ssc_depth),
    .ssc_period      (ssc_period),
    .count_window    (count_window),
    .search_done     (search_done),
    .search_fail     (search_fail),
    .search_residual (search_residual),
    .cal_done        (cal_done),
    .search_offset   (search_offset),
    .refuse          (ssc_refuse),
    .research        (search_again),
    .ssc_on          (ssc_on),
    .quotient        (ssc_quotient),
    .remainder       (ssc_remainder)
  );

  clkgen_seq u_seq (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .enable          (enable),
    .restart         (restart || search_again),
    .band_override   (band_override),
    .auto_recal      (auto_recal),
    .band_set        (band_set),
    .icp_override    (icp_override),
    .icp_set         (icp_set),
    .bias_wait       (bias_wait),
    .settle_wait     (settle_wait),
    .search_run      (search_run),
    .search_done     (search_done),
    .search_fail     (search_fail),
    .search_band     (search_band),
    .band_found      (band_found),
    .lock_run        (lock_run),
    .lock_seen       (lock_seen),
    .lock_lost       (lock_lost),
    .band            (band),
    .icp_sel         (icp_sel),
    .bias_en         (bias_en),
    .vco_en          (vco_en),
    .div_en          (div_en),
    .pump_en         (pump_en),
    .preset          (preset),
    .vco_start       (vco_start),
    .modulator_run   (modulator_run),
    .state           (state),
    .busy            (busy),
    .locked          (locked),
    .lost_lock_event (lost_lock_event),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .lock_fail       (lock_fail)
  );

endmodule
