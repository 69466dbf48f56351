`timescale 1ns/1ns

module control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ready,
    input  logic        dec,
    input  logic        pre_done,
    output logic        sample_signal,
    output logic        sample_cal,
    output logic        sample_cross,
    output logic        sample_short,
    output logic        precharge,
    output logic        comparator_enable,
    output logic        short_delay,
    output logic [5:0]  trim,
    output logic [8:0]  positive,
    output logic [8:0]  negative,
    output logic        positive_half,
    output logic        negative_half,
    output logic [9:0]  code,
    output logic [10:0] raw_code,
    output logic        cal_done,
    output logic        late,
    output logic        timeout
);

  typedef enum logic [3:0] {
    WAIT, DISCARD, TRIM, VERIFY, CAL_POS1, CAL_NEG1, CAL_POS2, CAL_NEG2, NORMAL
  } mode_t;

  // The startup bench settles IchS to 0.1% by 16.2 us at the slowest corner, and
  // rst_n rises at the end of the 10 us ramp, so three periods put the trim at
  // about 20.5 us.
  localparam int WAIT_PERIODS = 3;
  localparam logic [15:0] GAIN_DEFAULT = 16'd32768;
  localparam logic [12:0] OFFSET_DEFAULT = 13'd4094;

  // 1920 half steps is the ideal distance between the two calibration polarities
  localparam logic [31:0] SPAN_IDEAL_SHIFTED = 32'd1920 << 16;

  mode_t       mode;
  logic [3:0]  wait_count;
  logic        conversion_id;
  logic        id;
  logic        running;
  logic        window_open;
  logic        window_close;
  logic        window;
  logic        late_pending;
  logic        repeat_step;
  logic        this_conversion;
  logic [10:0] decided;
  logic [10:0] raw;
  logic [10:0] bit_ready;
  logic        converted;

  logic [11:0] pos_sum;
  logic [11:0] neg_sum;
  logic [15:0] gain;
  logic [12:0] offset4;
  logic        calibrated;

  sequencer sar (
      .ready(ready),
      .rst_n(rst_n),
      .dec(dec),
      .conversion_id(conversion_id),
      .trimming(running && mode == TRIM),
      .verifying(running && mode == VERIFY),
      .id(id),
      .this_conversion(this_conversion),
      .decided(decided),
      .raw(raw),
      .bit_ready(bit_ready),
      .trim(trim)
  );

  function automatic logic converts(mode_t m);
    return m != WAIT;
  endfunction

  function automatic logic trimming_mode(mode_t m);
    return m == TRIM || m == VERIFY;
  endfunction

  assign converted = decided[0];

  // Each conversion starts at the falling edge, which sets conversion_id apart
  // from the sequencer's id and so clears its decided bits. id is stable at
  // that edge, because ready rises only while the comparator runs, in the low
  // half of clk and at most one decision past the rising edge. A pre-charge
  // that has not ended by the falling edge makes no conversion and is flagged.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      conversion_id <= 1'b0;
      running       <= 1'b0;
      late_pending  <= 1'b0;
      window_open   <= 1'b0;
    end else begin
      conversion_id <= !id;
      running       <= converts(mode) && pre_done;
      late_pending  <= converts(mode) && !pre_done;
      window_open   <= (converts(mode) && pre_done) ? !window_close : window_close;
    end
  end

  // The conversion window is open from a falling edge that starts a conversion
  // to the next rising edge. It is the difference of two registers that change
  // at opposite clk edges, so it moves once at each edge and never glitches,
  // where a gate of clk with running would pulse as both change at the falling edge.
  assign window = window_open ^ window_close;

  // Every connect driver, the comparator's stop and the delay choice come from
  // registers clocked by ready. Decoding them from count and raw, which change
  // together at each ready, could pulse a connect of the wrong sign. The
  // connects and the stop are cleared while the window is closed, which is
  // never at a ready edge, so they leave the window's rising edge free.
  logic       positive_half_bit;
  logic       negative_half_bit;
  logic       finished;
  logic       short_next;

  // A bit connects after its decision, against the sign that decision found.
  // Its registers take the gated ready of the sequencer's bit two places up,
  // which rises only at that decision, so no decode of the decision is needed.
  for (genvar k = 0; k < 9; k++) begin : connect
    logic positive_bit;
    logic negative_bit;

    always_ff @(posedge bit_ready[k + 2] or negedge window) begin
      if (!window) begin
        positive_bit <= 1'b0;
        negative_bit <= 1'b0;
      end else if (!trimming_mode(mode)) begin
        positive_bit <= !dec;
        negative_bit <= dec;
      end
    end

    assign positive[k] = positive_bit;
    assign negative[k] = negative_bit;
  end

  // half bit at the tenth decision
  always_ff @(posedge bit_ready[1] or negedge window) begin
    if (!window) begin
      positive_half_bit <= 1'b0;
      negative_half_bit <= 1'b0;
    end else if (!trimming_mode(mode)) begin
      positive_half_bit <= !dec;
      negative_half_bit <= dec;
    end
  end

  // stop at the eleventh
  always_ff @(posedge bit_ready[0] or negedge window) begin
    if (!window)
      finished <= 1'b0;
    else
      finished <= 1'b1;
  end

  assign positive_half = positive_half_bit;
  assign negative_half = negative_half_bit;

  // The window and the stop both rise at the falling edge and fall at or before
  // the rising edge, so their gate moves once each way.
  assign comparator_enable = window && !finished;

  // The decisions after bits 8 to 6 and after bits 1, 0 and the half bit take the
  // short delay. dac_steps at slow_cold shows bits 5 to 2 settling slowest
  // (59 to 98 ns to a quarter LSB) and bits 8 to 6 within 54 ns. The choice is
  // registered at the ready before the decision and gated by this_conversion,
  // which changes at a ready only from 0 to 1, when the choice is short. The
  // ready that connects one of bits 5 to 2 finds three to six bits decided.
  assign short_next = !(decided[8] && !decided[4]);

  logic short_chosen;
  always_ff @(posedge ready or negedge rst_n) begin
    if (!rst_n)
      short_chosen <= 1'b1;
    else
      short_chosen <= short_next;
  end

  assign short_delay = short_chosen && this_conversion;

  // sampler modes
  assign sample_signal = clk && (mode == WAIT || mode == DISCARD || mode == NORMAL);
  assign sample_cal    = clk && (mode == CAL_POS1 || mode == CAL_POS2 || trimming_mode(mode));
  assign sample_cross  = clk && (mode == CAL_NEG1 || mode == CAL_NEG2 || trimming_mode(mode));
  assign sample_short  = rst_n && trimming_mode(mode);
  assign precharge     = clk && rst_n;

  // correction
  function automatic logic [9:0] correct(logic [10:0] value, logic [15:0] g, logic [12:0] o4);
    logic signed [15:0] c;
    logic signed [33:0] p;
    logic signed [17:0] q;
    c = $signed({3'd0, value, 2'd0}) - $signed({3'd0, o4});
    p = c * $signed({2'd0, g});
    q = 18'((p + 34'sd131072) >>> 18) + 18'sd512;
    if (q < 0)
      return 10'd0;
    else if (q > 18'sd1023)
      return 10'd1023;
    else
      return q[9:0];
  endfunction

  // The calibration sums take raw only in the calibration modes, so that the
  // divider behind them stands still while raw moves at every ready later on.
  logic [10:0] calibration_raw;
  logic [12:0] span;
  logic [31:0] quotient;
  logic [11:0] neg_total;

  assign calibration_raw = (mode >= CAL_POS1 && mode <= CAL_NEG2) ? raw : 11'd0;
  assign neg_total = neg_sum + {1'b0, calibration_raw};
  assign span      = {1'b0, pos_sum} - {1'b0, neg_total};
  assign quotient  = (span > 13'd1024 && !span[12]) ? SPAN_IDEAL_SHIFTED / {19'd0, span} : {16'd0, GAIN_DEFAULT};

  // The code is corrected after the capture from raw_code, which moves once a
  // conversion, rather than registered from raw, which moves at every ready. The
  // measured words apply from the capture after the one that stores them.
  assign code = (mode == WAIT || mode == DISCARD) ? 10'd512
              : correct(raw_code, calibrated ? gain : GAIN_DEFAULT, calibrated ? offset4 : OFFSET_DEFAULT);

  // a calibration period that was late or closed early is run again rather than stored
  assign repeat_step = late_pending || !converted;

  logic [15:0] gain_measured;
  assign gain_measured = quotient > 32'd65535 ? 16'd65535 : quotient[15:0];

  // capture at the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_close <= 1'b0;
      mode       <= WAIT;
      calibrated <= 1'b0;
      raw_code   <= 11'd0;
      late       <= 1'b0;
      timeout    <= 1'b0;
    end else begin
      window_close <= window_open;
      calibrated   <= cal_done;

      if (converts(mode)) begin
        raw_code <= raw;
        late     <= late_pending;
        timeout  <= !converted;
      end else begin
        late     <= 1'b0;
        timeout  <= 1'b0;
      end

      case (mode)
        WAIT:     if (wait_count == 4'(WAIT_PERIODS - 1)) mode <= DISCARD;
        DISCARD:  mode <= TRIM;
        TRIM:     if (!repeat_step) mode <= VERIFY;
        VERIFY:   if (!repeat_step) mode <= CAL_POS1;
        CAL_POS1: if (!repeat_step) mode <= CAL_NEG1;
        CAL_NEG1: if (!repeat_step) mode <= CAL_POS2;
        CAL_POS2: if (!repeat_step) mode <= CAL_NEG2;
        CAL_NEG2: if (!repeat_step) mode <= NORMAL;
        default:  mode <= NORMAL;
      endcase
    end
  end

  // The wait count and the calibration words move only in the wait and
  // calibration modes, so they take a gated clk that stands still in normal
  // conversion.
  logic calibration_clk;

  clock_gate calibration_gate (
      .clock(clk),
      .enable(mode == WAIT || (mode >= CAL_POS1 && mode <= CAL_NEG2)),
      .gated(calibration_clk)
  );

  always_ff @(posedge calibration_clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count <= 4'd0;
      pos_sum    <= 12'd0;
      neg_sum    <= 12'd0;
      gain       <= GAIN_DEFAULT;
      offset4    <= OFFSET_DEFAULT;
      cal_done   <= 1'b0;
    end else begin
      case (mode)
        WAIT: wait_count <= wait_count + 4'd1;
        CAL_POS1: if (!repeat_step) pos_sum <= {1'b0, calibration_raw};
        CAL_NEG1: if (!repeat_step) neg_sum <= {1'b0, calibration_raw};
        CAL_POS2: if (!repeat_step) pos_sum <= pos_sum + {1'b0, calibration_raw};
        CAL_NEG2: if (!repeat_step) begin
          neg_sum  <= neg_total;
          gain     <= gain_measured;
          offset4  <= {1'b0, pos_sum} + {1'b0, neg_total};
          cal_done <= 1'b1;
        end
        default: ;
      endcase
    end
  end

endmodule
