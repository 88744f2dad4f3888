// ============================================================================
// hk_mash.sv   Third-order HK-MASH modulator for the divider
// ============================================================================
module hk_mash #(
  parameter int Width = 16,
  parameter int A1    = 15,
  parameter int A2    = 17,
  parameter int A3    = 39
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [1:0]       mode,
  input  logic [4:0]       n_int,
  input  logic [Width-1:0] frac,
  output logic [4:0]       ratio,
  output logic [3:0]       p
);

  localparam logic [1:0]       ModeHk           = 2'd0;
  localparam logic [1:0]       ModeConventional = 2'd1;
  localparam logic [1:0]       ModeDithered     = 2'd2;
  localparam logic [4:0]       RatioReset       = 5'd16;
  localparam logic [Width-1:0] WordMax          = Width'((1 << Width) - A1 - 1);
  localparam int               StageWidth       = Width + 1;
  localparam int               StateWidth       = StageWidth + 3;
  localparam logic [22:0]      DitherSeed       = 23'h5D3A96;

  // word register
  // A new word is taken at every div edge, a new n_int too, so that the
  // spread-spectrum profile can step the whole word across an integer. A
  // change of mode, and the first edge after reset, restart the modulator,
  // which clears the stages and the cancellation delays but lets the ratio
  // register run on, so the divider never sees 16 while the loop is closed.
  // The HK word is limited to M - a1 - 1 so that the first stage cannot run
  // away, and integer mode takes a zero word.
  logic             started;
  logic             restart;
  logic [1:0]       mode_q;
  logic [4:0]       n_int_q;
  logic             hk_q;
  logic [Width-1:0] word_next;
  logic             word_zero_q;

  assign restart = !started || (mode != mode_q);

  always_comb begin
    case (mode)
      ModeHk:           word_next = (frac > WordMax) ? WordMax : frac;
      ModeConventional: word_next = frac;
      ModeDithered:     word_next = frac;
      default:          word_next = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started     <= 1'b0;
      mode_q      <= '0;
      n_int_q     <= RatioReset;
      hk_q        <= 1'b0;
      word_zero_q <= 1'b1;
    end else begin
      started     <= 1'b1;
      mode_q      <= mode;
      n_int_q     <= n_int;
      hk_q        <= (mode == ModeHk);
      word_zero_q <= (word_next == '0);
    end
  end

  // stage clear
  // A zero word clears the stages on the edge after it is taken, in every
  // mode. In HK mode a first stage left in its top a1 states would otherwise
  // hold there and feed the second stage a constant above its modulus, and
  // in modes 1 and 2 the error left in stage 1 keeps the later stages
  // running, so the ratio would wander around n_int for ever.
  logic clear;

  assign clear = restart || word_zero_q;

  // dither of mode 2
  // The stages run at 2M with the word carried as 2 frac + d, d = +1 or -1
  // from bit 0 of an x^23 + x^18 + 1 LFSR, so the dither has zero mean and
  // the word's mean is kept; a 0/1 dither would add half an LSB. A zero word
  // takes no dither, since 2 frac - 1 would be negative. The other modes
  // feed 2 frac and 2 a_i, which leaves y unchanged. The LFSR restarts from
  // its seed whenever the stages clear, so every start, a zero word's
  // included, gives the same sequence.
  // x1 is registered from the next word, mode and dither bit, so that it
  // holds what the word register and dither would give, without the
  // dither's adder in front of the first stage's carry chain.
  logic [22:0]           dither;
  logic [22:0]           dither_next;
  logic                  dither_on_next;
  logic [StageWidth-1:0] x1;

  assign dither_next    = clear ? DitherSeed : {dither[21:0], dither[22] ^ dither[17]};
  assign dither_on_next = (mode == ModeDithered) && (word_next != '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dither <= DitherSeed;
      x1     <= '0;
    end else begin
      dither <= dither_next;
      x1     <= dither_on_next ? {word_next + Width'(dither_next[0]) - Width'(1), 1'b1}
                               : {word_next, 1'b0};
    end
  end

  // error-feedback stages, one register apart
  logic [StageWidth-1:0] a1, a2, a3;
  logic [StateWidth-1:0] e1, e2, e3;
  logic                  y1, y2, y3;

  assign a1 = hk_q ? StageWidth'(2 * A1) : '0;
  assign a2 = hk_q ? StageWidth'(2 * A2) : '0;
  assign a3 = hk_q ? StageWidth'(2 * A3) : '0;

  // the last stage's error is the shaped residue and goes nowhere
  logic unused_e3;
  assign unused_e3 = ^e3;

  hk_efm #(.Width(StageWidth), .StateWidth(StateWidth)) u_stage1 (
    .clk   (clk),
    .rst_n (rst_n),
    .clear (clear),
    .x     (StateWidth'(x1)),
    .a     (a1),
    .e     (e1),
    .y     (y1)
  );

  hk_efm #(.Width(StageWidth), .StateWidth(StateWidth)) u_stage2 (
    .clk   (clk),
    .rst_n (rst_n),
    .clear (clear),
    .x     (e1),
    .a     (a2),
    .e     (e2),
    .y     (y2)
  );

  hk_efm #(.Width(StageWidth), .StateWidth(StateWidth)) u_stage3 (
    .clk   (clk),
    .rst_n (rst_n),
    .clear (clear),
    .x     (e2),
    .a     (a3),
    .e     (e3),
    .y     (y3)
  );

  // cancellation delays
  // Stage i runs i - 1 cycles behind stage 1, so y1 is delayed by two and
  // y2 by one before y = y1 + (1 - z^-1) y2 + (1 - z^-1)^2 y3 is formed.
  logic [1:0] y1_delay, y2_delay, y3_delay;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y1_delay <= '0;
      y2_delay <= '0;
      y3_delay <= '0;
    end else if (clear) begin
      y1_delay <= '0;
      y2_delay <= '0;
      y3_delay <= '0;
    end else begin
      y1_delay <= {y1_delay[0], y1};
      y2_delay <= {y2_delay[0], y2};
      y3_delay <= {y3_delay[0], y3};
    end
  end

  // ratio register, n_int + y
  logic [4:0] ratio_next;

  assign ratio_next = n_int_q
                    + 5'(y1_delay[1])
                    + 5'(y2_delay[0]) - 5'(y2_delay[1])
                    + 5'(y3) - {3'b0, y3_delay[0], 1'b0} + 5'(y3_delay[1]);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ratio <= RatioReset;
    else        ratio <= ratio_next;
  end

  assign p = ratio[3:0];

endmodule
