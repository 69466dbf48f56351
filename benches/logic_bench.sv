`timescale 1ns/1ps

module logic_bench;

  import model_parameters::*;

  localparam real HALF_PERIOD = 1666.667;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam real CALIBRATION_LEVEL = 0.46875;
  localparam real LSB = 1.0 / 1024;

  // modes of the controller's mode type
  localparam int WAIT = 0, DISCARD = 1, TRIM = 2, VERIFY = 3, CAL_POS1 = 4, CAL_NEG1 = 5, CAL_POS2 = 6,
                 CAL_NEG2 = 7, NORMAL = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real signal_level = 0.0;
  real current_scale = 1.0;
  real cycle_scale = 1.0;
  real offset_shift = 0.0;

  logic [9:0] code;
  logic [10:0] raw_code;
  logic cal_done, late, timeout;

  converter dut (
      .clk(clk),
      .rst_n(rst_n),
      .signal_level(signal_level),
      .signal_slope(0.0),
      .signal_amplitude(0.0),
      .signal_frequency(0.0),
      .calibration_level(CALIBRATION_LEVEL),
      .supply_offset(0.0),
      .ripple_vpp(0.0),
      .ripple_hz(0.0),
      .current_scale(current_scale),
      .cycle_scale(cycle_scale),
      .offset_shift(offset_shift),
      .code(code),
      .raw_code(raw_code),
      .cal_done(cal_done),
      .late(late),
      .timeout(timeout)
  );

  always #(HALF_PERIOD) clk = ~clk;

  int failures = 0;
  int checks = 0;
  int readies = 0;

  always @(posedge dut.ready) readies++;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s (at %0.1f ns)", what, $realtime);
    end
  endtask

  // every output known and at its reset value
  task automatic check_reset(input string when);
    logic [59:0] outputs;
    outputs = {code, raw_code, cal_done, late, timeout, dut.trim, dut.positive, dut.negative, dut.positive_half,
               dut.negative_half, dut.sample_signal, dut.sample_cal, dut.sample_cross, dut.sample_short,
               dut.precharge, dut.comparator_enable, dut.short_delay, dut.ready, dut.dec, dut.pre_done};
    check(!$isunknown(outputs), $sformatf("%s: an output is unknown (%b)", when, outputs));
    check(code == 512 && raw_code == 0 && !cal_done && !late && !timeout && dut.trim == 32,
          $sformatf("%s: code %0d raw %0d cal_done %b late %b timeout %b trim %0d, not their reset values",
                    when, code, raw_code, cal_done, late, timeout, dut.trim));
    check(dut.positive == 0 && dut.negative == 0 && !dut.positive_half && !dut.negative_half
          && !dut.comparator_enable && !dut.precharge && !dut.sample_cal && !dut.sample_cross
          && !dut.sample_short && !dut.ready,
          $sformatf("%s: a connect, the comparator, the pre-charge or a calibration path is on", when));
  endtask

  // What each period did, from just after the rising edge that starts it to just
  // after the next, which captures its code. Index 0 is the period at hand.
  localparam int PERIODS = 12;
  int mode_of [0:PERIODS];
  bit signal_of [0:PERIODS];
  bit cal_of [0:PERIODS];
  bit cross_of [0:PERIODS];
  bit short_of [0:PERIODS];
  int decisions_of [0:PERIODS];
  bit cal_done_of [0:PERIODS];
  bit late_of [0:PERIODS];
  bit timeout_of [0:PERIODS];
  int raw_of [0:PERIODS];
  int code_of [0:PERIODS];

  task automatic watch(input int k);
    int counted;
    mode_of[k] = int'(dut.logic_top.mode);
    #(HALF_PERIOD / 2);
    signal_of[k] = dut.sample_signal;
    cal_of[k] = dut.sample_cal;
    cross_of[k] = dut.sample_cross;
    short_of[k] = dut.sample_short;
    counted = readies;
    @(posedge clk);
    #2;
    decisions_of[k] = readies - counted;
    cal_done_of[k] = cal_done;
    late_of[k] = late;
    timeout_of[k] = timeout;
    raw_of[k] = raw_code;
    code_of[k] = code;
  endtask

  // gain and offset words from the four accepted calibration codes
  function automatic int expected_gain(int positive_sum, int negative_sum);
    longint distance, gain;
    distance = positive_sum - negative_sum;
    if (distance <= 1024)
      return 32768;
    gain = (longint'(1920) << 16) / distance;
    return gain > 65535 ? 65535 : int'(gain);
  endfunction

  // mid + gain x (raw - offset), rounded, saturated
  function automatic int expected_code(int raw, int gain, int offset4);
    longint product, value;
    product = longint'(4 * raw - offset4) * gain;
    value = ((product + 131072) >>> 18) + 512;
    return value < 0 ? 0 : (value > 1023 ? 1023 : int'(value));
  endfunction

  function automatic int ideal_code(real volts);
    real value;
    value = 512.0 + volts / LSB;
    return value < 0.0 ? 0 : (value > 1023.0 ? 1023 : int'(value));
  endfunction

  // released in a low half, which like the next two periods makes no decision
  task automatic release_reset();
    int counted;
    @(negedge clk);
    #(HALF_PERIOD / 2);
    rst_n = 1'b1;
    counted = readies;
    @(posedge clk);
    #1;
    check(readies == counted, "a decision in the low half where rst_n rose");
  endtask

  task automatic hold_reset();
    #1 rst_n = 1'b0;
    #(HALF_PERIOD / 3);
    check_reset("reset, clk low");
    @(posedge clk);
    #(HALF_PERIOD / 2);
    check_reset("reset, clk high");
    @(negedge clk);
    #(HALF_PERIOD / 2);
    check_reset("reset, a period later");
  endtask

  // A level set just after the rising edge is the one that its period samples.
  task automatic convert(input real volts, input string what);
    signal_level = volts;
    watch(0);
    check(decisions_of[0] == 11 && !late_of[0] && !timeout_of[0],
          $sformatf("%s: %0d decisions, late %b, timeout %b", what, decisions_of[0], late_of[0], timeout_of[0]));
    check(code_of[0] == expected_code(raw_of[0], dut.logic_top.gain, dut.logic_top.offset4),
          $sformatf("%s: code %0d from raw %0d, the words give %0d", what, code_of[0], raw_of[0],
                    expected_code(raw_of[0], dut.logic_top.gain, dut.logic_top.offset4)));
    check(code_of[0] >= ideal_code(volts) - 1 && code_of[0] <= ideal_code(volts) + 1,
          $sformatf("%s: %.4f V gave code %0d, expected %0d +- 1", what, volts, code_of[0], ideal_code(volts)));
  endtask

  int positive_sum, negative_sum;
  real nulled;

  initial begin
    // The bench's offset moves the threshold by about 7.5 trim steps.
    offset_shift = 1.37e-3;

    hold_reset();
    release_reset();

    // start-up: rising edges 1 and 2 start waits, 3 the discarded conversion,
    // 4 the trim, 5 its check, 6 to 9 calibration, and 10 captures the last one
    for (int k = 1; k <= 10; k++)
      watch(k);
    for (int k = 1; k <= 2; k++)
      check(mode_of[k] == WAIT && signal_of[k] && decisions_of[k] == 0,
            $sformatf("period after rising edge %0d: mode %0d, signal %b, %0d decisions, expected a wait",
                      k, mode_of[k], signal_of[k], decisions_of[k]));
    check(mode_of[3] == DISCARD && signal_of[3] && decisions_of[3] == 11,
          $sformatf("period after rising edge 3: mode %0d, signal %b, %0d decisions, expected the discarded conversion",
                    mode_of[3], signal_of[3], decisions_of[3]));
    for (int k = 4; k <= 5; k++)
      check(mode_of[k] == (k == 4 ? TRIM : VERIFY) && cal_of[k] && cross_of[k] && short_of[k]
            && !signal_of[k] && decisions_of[k] == 11,
            $sformatf("period after rising edge %0d: mode %0d, cal %b cross %b short %b, %0d decisions, expected %s",
                      k, mode_of[k], cal_of[k], cross_of[k], short_of[k], decisions_of[k],
                      k == 4 ? "the trim search" : "the trim check"));
    for (int k = 6; k <= 9; k++)
      check(mode_of[k] == k - 2 && cal_of[k] == (k % 2 == 0) && cross_of[k] == (k % 2 == 1)
            && !short_of[k] && !signal_of[k] && decisions_of[k] == 11,
            $sformatf("period after rising edge %0d: mode %0d, cal %b cross %b, %0d decisions, expected calibration %s",
                      k, mode_of[k], cal_of[k], cross_of[k], decisions_of[k],
                      k % 2 == 0 ? "positive" : "negative"));
    for (int k = 1; k <= 8; k++)
      check(!cal_done_of[k], $sformatf("cal_done already at rising edge %0d", k + 1));
    check(cal_done_of[9], "cal_done not set by the rising edge that captures the fourth calibration");
    check(mode_of[10] == NORMAL && signal_of[10],
          $sformatf("period after rising edge 10: mode %0d, signal %b, expected a conversion", mode_of[10],
                    signal_of[10]));

    // trim search with the bench's offset
    nulled = 32.0 - (offset + offset_shift) / trim_step;
    $display("trim %0d against %.2f, gain word %0d, offset word %0d", dut.trim, nulled, dut.logic_top.gain,
             dut.logic_top.offset4);
    check(dut.trim >= nulled - 1.0 && dut.trim <= nulled + 1.0,
          $sformatf("trim %0d, more than a step from %.2f, which nulls the offset", dut.trim, nulled));

    // calibration words from the four codes
    positive_sum = raw_of[6] + raw_of[8];
    negative_sum = raw_of[7] + raw_of[9];
    for (int k = 6; k <= 9; k++)
      check(!late_of[k] && !timeout_of[k],
            $sformatf("calibration conversion captured at rising edge %0d late %b timeout %b", k + 1,
                      late_of[k], timeout_of[k]));
    check(dut.logic_top.gain == expected_gain(positive_sum, negative_sum),
          $sformatf("gain word %0d, the calibration codes give %0d", dut.logic_top.gain,
                    expected_gain(positive_sum, negative_sum)));
    check(dut.logic_top.offset4 == positive_sum + negative_sum,
          $sformatf("offset word %0d, the calibration codes give %0d", dut.logic_top.offset4,
                    positive_sum + negative_sum));

    // corrected codes
    convert(0.25, "quarter scale");
    convert(-0.3125, "level -0.3125 V");
    convert(0.0, "zero");

    // saturation beyond full scale
    signal_level = 0.55;
    watch(0);
    check(code_of[0] == 1023, $sformatf("0.55 V gave code %0d, not 1023", code_of[0]));
    signal_level = -0.55;
    watch(0);
    check(code_of[0] == 0, $sformatf("-0.55 V gave code %0d, not 0", code_of[0]));

    // A starved pre-charge is flagged late with the code of its period, and the next period converts.
    convert(0.125, "before a late pre-charge");
    current_scale = 0.2;
    signal_level = 0.2;
    watch(0);
    current_scale = 1.0;
    check(late_of[0] && timeout_of[0] && decisions_of[0] == 0 && raw_of[0] == 0,
          $sformatf("starved period: late %b timeout %b, %0d decisions, raw %0d", late_of[0], timeout_of[0],
                    decisions_of[0], raw_of[0]));
    check(code_of[0] == expected_code(0, dut.logic_top.gain, dut.logic_top.offset4),
          $sformatf("starved period: code %0d is not the correction of its raw code 0", code_of[0]));
    convert(-0.2, "after a late pre-charge");

    // a slow comparator closes its conversion at the rising edge
    cycle_scale = 3.0;
    signal_level = 0.1;
    watch(0);
    cycle_scale = 1.0;
    check(timeout_of[0] && !late_of[0] && decisions_of[0] > 0 && decisions_of[0] < 11,
          $sformatf("slow comparator: timeout %b late %b, %0d decisions", timeout_of[0], late_of[0], decisions_of[0]));
    convert(0.1, "after a timeout");

    // a late calibration period is repeated, not stored
    hold_reset();
    release_reset();
    for (int k = 1; k <= 11; k++) begin
      if (k == 7) current_scale = 0.2;
      watch(k);
      current_scale = 1.0;
    end
    check(mode_of[7] == CAL_NEG1 && late_of[7] && decisions_of[7] == 0,
          $sformatf("starved first negative calibration: mode %0d late %b, %0d decisions", mode_of[7],
                    late_of[7], decisions_of[7]));
    check(mode_of[8] == CAL_NEG1 && cross_of[8] && !cal_of[8] && !late_of[8],
          $sformatf("period after the starved one: mode %0d cross %b late %b, expected the negative calibration again",
                    mode_of[8], cross_of[8], late_of[8]));
    check(!cal_done_of[9] && cal_done_of[10],
          $sformatf("cal_done %b at rising edge 10 and %b at 11, expected one period later", cal_done_of[9],
                    cal_done_of[10]));
    positive_sum = raw_of[6] + raw_of[9];
    negative_sum = raw_of[8] + raw_of[10];
    check(dut.logic_top.gain == expected_gain(positive_sum, negative_sum),
          $sformatf("after a late calibration period: gain word %0d, the accepted codes give %0d",
                    dut.logic_top.gain, expected_gain(positive_sum, negative_sum)));
    check(dut.logic_top.offset4 == positive_sum + negative_sum,
          $sformatf("after a late calibration period: offset word %0d, the accepted codes give %0d",
                    dut.logic_top.offset4, positive_sum + negative_sum));
    convert(0.3, "after a repeated calibration");

    $display("bench_checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
