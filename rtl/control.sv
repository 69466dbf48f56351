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
  logic        late_pending;
  logic        repeat_step;
  logic        this_conversion;
  logic [3:0]  step;
  logic [10:0] raw;
  logic        converted;

  logic [11:0] pos_sum;
  logic [11:0] neg_sum;
  logic [15:0] gain;
  logic [12:0] offset4;

  sequencer sar (
      .ready(ready),
      .rst_n(rst_n),
      .dec(dec),
      .conversion_id(conversion_id),
      .trimming(running && mode == TRIM),
      .verifying(running && mode == VERIFY),
      .id(id),
      .this_conversion(this_conversion),
      .step(step),
      .raw(raw),
      .trim(trim)
  );

  function automatic logic converts(mode_t m);
    return m != WAIT;
  endfunction

  function automatic logic trimming_mode(mode_t m);
    return m == TRIM || m == VERIFY;
  endfunction

  assign converted = this_conversion && step == 4'd11;

  // Each conversion starts at the falling edge, which sets conversion_id apart
  // from the sequencer's id and so clears its step. id is stable at that edge,
  // because ready rises only while the comparator runs, in the low half of clk
  // and at most one decision past the rising edge. A pre-charge that has not
  // ended by the falling edge makes no conversion and is flagged.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      conversion_id <= 1'b0;
      running       <= 1'b0;
      late_pending  <= 1'b0;
    end else begin
      conversion_id <= !id;
      running       <= converts(mode) && pre_done;
      late_pending  <= converts(mode) && !pre_done;
    end
  end

  // the high half of clk gates the comparator and every connect driver at once
  assign comparator_enable = !clk && running && !converted;

  // The decisions after bits 8 to 6 and after bits 1, 0 and the half bit take the
  // short delay. dac_steps at slow_cold shows bits 5 to 2 settling slowest
  // (59 to 98 ns to a quarter LSB) and bits 8 to 6 within 54 ns.
  assign short_delay = this_conversion && (step <= 4'd3 || step >= 4'd8);

  logic connected;
  assign connected = !clk && running && this_conversion && !trimming_mode(mode);

  // a bit connects after its decision, against the sign that decision found
  genvar k;
  generate
    for (k = 0; k < 9; k++) begin : bits
      assign positive[k] = connected && step >= 4'(9 - k) && !raw[k + 2];
      assign negative[k] = connected && step >= 4'(9 - k) && raw[k + 2];
    end
  endgenerate
  assign positive_half = connected && step >= 4'd10 && !raw[1];
  assign negative_half = connected && step >= 4'd10 && raw[1];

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

  logic [12:0] span;
  logic [31:0] quotient;
  logic [11:0] neg_total;

  assign neg_total = neg_sum + {1'b0, raw};
  assign span      = {1'b0, pos_sum} - {1'b0, neg_total};
  assign quotient  = (span > 13'd1024 && !span[12]) ? SPAN_IDEAL_SHIFTED / {19'd0, span} : {16'd0, GAIN_DEFAULT};

  // a calibration period that was late or closed early is run again rather than stored
  assign repeat_step = late_pending || !converted;

  logic [15:0] gain_measured;
  assign gain_measured = quotient > 32'd65535 ? 16'd65535 : quotient[15:0];

  // capture and calibration at the rising edge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode       <= WAIT;
      wait_count <= 4'd0;
      pos_sum    <= 12'd0;
      neg_sum    <= 12'd0;
      gain       <= GAIN_DEFAULT;
      offset4    <= OFFSET_DEFAULT;
      cal_done   <= 1'b0;
      code       <= 10'd512;
      raw_code   <= 11'd0;
      late       <= 1'b0;
      timeout    <= 1'b0;
    end else begin
      if (converts(mode)) begin
        raw_code <= raw;
        code     <= correct(raw, gain, offset4);
        late     <= late_pending;
        timeout  <= !converted;
      end else begin
        late     <= 1'b0;
        timeout  <= 1'b0;
      end

      case (mode)
        WAIT: begin
          wait_count <= wait_count + 4'd1;
          if (wait_count == 4'(WAIT_PERIODS - 1))
            mode <= DISCARD;
        end
        DISCARD:  mode <= TRIM;
        TRIM:     if (!repeat_step) mode <= VERIFY;
        VERIFY:   if (!repeat_step) mode <= CAL_POS1;
        CAL_POS1: if (!repeat_step) begin
          pos_sum <= {1'b0, raw};
          mode    <= CAL_NEG1;
        end
        CAL_NEG1: if (!repeat_step) begin
          neg_sum <= {1'b0, raw};
          mode    <= CAL_POS2;
        end
        CAL_POS2: if (!repeat_step) begin
          pos_sum <= pos_sum + {1'b0, raw};
          mode    <= CAL_NEG2;
        end
        CAL_NEG2: if (!repeat_step) begin
          neg_sum  <= neg_total;
          gain     <= gain_measured;
          offset4  <= {1'b0, pos_sum} + {1'b0, neg_total};
          cal_done <= 1'b1;
          mode     <= NORMAL;
        end
        default: mode <= NORMAL;
      endcase
    end
  end

endmodule
