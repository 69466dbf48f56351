`timescale 1ns/1ps

// behavioural stand-in for the analog blocks around the controller:
// the comparator decides the sign of the charge residue in LSB, where a
// floating bit k weighs 2^k times the span and the half bit half an LSB
module control_tb;

  localparam real PERIOD = 3333.333;

  logic clk = 1'b0;
  logic rst_n;
  logic ready = 1'b0;
  logic dec = 1'b0;
  logic pre_done = 1'b1;

  logic sample_signal, sample_cal, sample_cross, sample_short, precharge, comparator_enable, short_delay;
  logic [5:0] trim;
  logic [8:0] positive, negative;
  logic positive_half, negative_half;
  logic [9:0] code;
  logic [10:0] raw_code;
  logic cal_done, late, timeout;

  control dut (.*);

  int gain_reference, offset_reference, trim_reference;
  real span = 1.0;
  real offset_steps = 0.0;
  real trim_step_lsb = 0.25;
  real input_lsb = 0.0;
  real sampled = 0.0;
  real decision_ns = 100.0;
  bit  late_precharge = 1'b0;
  bit  comparator_dead = 1'b0;
  int  passed = 0;
  int  failed = 0;

  // modes of the RTL's mode type
  localparam int TRIM = 2, VERIFY = 3, CAL_POS1 = 4, CAL_NEG1 = 5, CAL_POS2 = 6, CAL_NEG2 = 7, NORMAL = 8;

  always #(PERIOD / 2) clk = ~clk;

  // sampled at the end of the high half
  always @(negedge clk) begin
    if (sample_short)
      sampled = 0.0;
    else if (sample_cal)
      sampled = 480.0;
    else if (sample_cross)
      sampled = -480.0;
    else
      sampled = input_lsb;
  end

  // The bus reset clears pre_done a few ns after the rising edge, and the crossing
  // sets it 1 us later. A late pre-charge is ended by the falling edge and never sets it.
  always @(posedge clk) begin
    #3 pre_done = 1'b0;
    if (!late_precharge)
      #997 pre_done = 1'b1;
  end

  function automatic real residue();
    real r;
    r = sampled + (offset_steps - (real'(trim) - 32.0)) * trim_step_lsb;
    for (int k = 0; k < 9; k++) begin
      if (positive[k]) r += span * (2.0 ** k);
      if (negative[k]) r -= span * (2.0 ** k);
    end
    if (positive_half) r += span * 0.5;
    if (negative_half) r -= span * 0.5;
    return r;
  endfunction

  // asynchronous comparator loop, which marks the decisions taken with the short delay
  int decisions = 0;
  logic [11:0] short_decisions = 0;
  always @(negedge clk) begin
    decisions = 0;
    short_decisions = 0;
  end

  initial begin
    forever begin
      @(posedge comparator_enable);
      while (comparator_enable && !comparator_dead) begin
        #20;
        if (!comparator_enable) break;
        dec = residue() > 0.0;
        decisions++;
        if (short_delay) short_decisions[decisions] = 1'b1;
        #1 ready = 1'b1;
        #30 ready = 1'b0;
        #(decision_ns - 51);
      end
    end
  end

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      $display("FAIL: %s at %t", what, $time);
      failed++;
    end
  endtask

  // Starve the pre-charge of the first period of each mode in starve_modes. The
  // period is judged at the rising edge that ends it, where code, late and
  // timeout are read together, and the accepted calibration codes are kept for
  // an independent computation of the gain and offset words.
  bit [8:0] starve_modes = '0;
  bit [8:0] starved = '0;
  int starved_mode = -1;
  int period_mode = 0;
  int starved_periods = 0;
  int accepted_raw [9];

  always @(posedge clk) begin
    #1;
    if (starved_mode >= 0) begin
      check(late && timeout && raw_code == 0, $sformatf("starved period in mode %0d flagged late %b timeout %b raw %0d",
                                                        starved_mode, late, timeout, raw_code));
      check(int'(dut.mode) == starved_mode, $sformatf("starved mode %0d repeated, now %0d", starved_mode, dut.mode));
      starved_periods++;
    end else if (period_mode >= CAL_POS1 && period_mode <= CAL_NEG2 && !late && !timeout) begin
      accepted_raw[period_mode] = raw_code;
    end
    starved_mode = -1;
    late_precharge = 1'b0;
    period_mode = int'(dut.mode);
    if (rst_n && starve_modes[period_mode] && !starved[period_mode]) begin
      starved[period_mode] = 1'b1;
      starved_mode = period_mode;
      late_precharge = 1'b1;
    end
  end

  // gain and offset words from the accepted calibration codes, as the plan defines them
  task automatic check_words(input string what);
    int positive_sum, negative_sum, distance, gain_expected;
    positive_sum = accepted_raw[CAL_POS1] + accepted_raw[CAL_POS2];
    negative_sum = accepted_raw[CAL_NEG1] + accepted_raw[CAL_NEG2];
    distance = positive_sum - negative_sum;
    gain_expected = (1920 * 65536) / distance;
    if (gain_expected > 65535) gain_expected = 65535;
    check(int'(dut.gain) == gain_expected, $sformatf("%s: gain word %0d against %0d from the codes", what, dut.gain, gain_expected));
    check(int'(dut.offset4) == positive_sum + negative_sum,
          $sformatf("%s: offset word %0d against %0d from the codes", what, dut.offset4, positive_sum + negative_sum));
  endtask

  // no connect driver may be on while clk is high, judged a step after any change
  always @(positive or negative or positive_half or negative_half or posedge clk)
    #0.001 if (clk && (positive != 0 || negative != 0 || positive_half || negative_half)) begin
      $display("FAIL: a connect driver is on while clk is high at %t (%b %b %b %b)", $time, positive, negative, positive_half, negative_half);
      failed++;
    end

  task automatic expect_code(input real volts_lsb, input int want, input int tolerance, input string what);
    input_lsb = volts_lsb;
    @(posedge clk);
    @(posedge clk);
    #1;
    if (code >= want - tolerance && code <= want + tolerance && !timeout && !late) begin
      passed++;
    end else begin
      $display("FAIL: %s: input %.1f LSB gave code %0d, expected %0d +- %0d (late %b, timeout %b)",
               what, volts_lsb, code, want, tolerance, late, timeout);
      failed++;
    end
    // short after the decisions that connect bits 8 to 6 and bits 1, 0 and the half bit
    check(short_decisions == 12'b1110_0001_1100, $sformatf("%s: decisions %b took the short delay, expected %b",
                                                           what, short_decisions, 12'b1110_0001_1100));
  endtask

  task automatic start(input real span_value, input real offset_value);
    span = span_value;
    offset_steps = offset_value;
    rst_n = 1'b0;
    #(PERIOD * 2);
    rst_n = 1'b1;
    wait (cal_done);
  endtask

  task automatic run_levels(input string what);
    real levels [6] = '{0.0, 100.3, -250.7, 400.2, -480.0, 511.0};
    foreach (levels[i])
      expect_code(levels[i], 512 + $rtoi(levels[i] + (levels[i] >= 0 ? 0.5 : -0.5)), 1, what);
  endtask

  initial begin
    rst_n = 1'b0;
    #(PERIOD * 0.3);

    start(1.0, 0.0);
    run_levels("ideal span");
    if (trim >= 31 && trim <= 33) passed++;
    else begin $display("FAIL: trim %0d with no offset", trim); failed++; end

    start(1.06, 5.3);
    run_levels("span 1.06, offset 5.3 steps");
    if (trim >= 36 && trim <= 38) passed++;
    else begin $display("FAIL: trim %0d for an offset of 5.3 steps", trim); failed++; end
    check_words("span 1.06, offset 5.3 steps");
    gain_reference = dut.gain;
    offset_reference = dut.offset4;
    trim_reference = trim;

    // the same calibration with the first period of every calibration step starved
    starve_modes = '0;
    starve_modes[TRIM] = 1'b1;
    starve_modes[VERIFY] = 1'b1;
    starve_modes[CAL_POS1] = 1'b1;
    starve_modes[CAL_NEG1] = 1'b1;
    starve_modes[CAL_POS2] = 1'b1;
    starve_modes[CAL_NEG2] = 1'b1;
    starved = '0;
    starved_periods = 0;
    start(1.06, 5.3);
    starve_modes = '0;
    check(starved_periods == 6, $sformatf("%0d starved calibration periods judged, expected 6", starved_periods));
    check_words("starved calibration");
    check(dut.gain == gain_reference, $sformatf("starved calibration: gain word %0d, %0d without starving",
                                                dut.gain, gain_reference));
    check(dut.offset4 == offset_reference, $sformatf("starved calibration: offset word %0d, %0d without starving",
                                                     dut.offset4, offset_reference));
    check(trim == trim_reference, $sformatf("starved calibration: trim %0d, %0d without starving", trim, trim_reference));
    run_levels("after a starved calibration");

    // saturation at both ends with 5% over range, where the gain word exceeds one
    start(1.04, -2.0);
    expect_code(537.0, 1023, 0, "over range, span 1.04");
    expect_code(-537.0, 0, 0, "under range, span 1.04");
    start(1.05, 0.0);
    expect_code(537.0, 1023, 0, "over range, span 1.05");
    expect_code(-537.0, 0, 0, "under range, span 1.05");

    // A late pre-charge in normal mode makes no conversion. Its flags come with
    // its code at the rising edge, and the next period converts another level.
    expect_code(300.0, 812, 1, "before a late pre-charge");
    starved = '0;
    starve_modes[NORMAL] = 1'b1;
    @(posedge clk);
    #2;
    starve_modes = '0;
    input_lsb = 200.0;
    @(negedge clk);
    #10;
    check(!late && !timeout && code >= 811 && code <= 813,
          $sformatf("the low half of a late period still shows the period before (code %0d late %b timeout %b)",
                    code, late, timeout));
    input_lsb = -123.0;
    @(posedge clk);
    #2;
    check(late && timeout && raw_code == 0, $sformatf("late period: late %b timeout %b raw %0d", late, timeout, raw_code));
    @(posedge clk);
    #2;
    check(!late && !timeout && code >= 388 && code <= 390,
          $sformatf("after a late period: code %0d late %b timeout %b", code, late, timeout));

    // a period whose comparator never answers makes no decision at all and is flagged
    input_lsb = 250.0;
    comparator_dead = 1'b1;
    @(posedge clk);
    #2;
    comparator_dead = 1'b0;
    check(!late && timeout && raw_code == 0 && decisions == 0,
          $sformatf("period without decisions: late %b timeout %b raw %0d", late, timeout, raw_code));
    expect_code(-400.0, 112, 1, "after a period without decisions");

    // a slow comparator times out, and the next conversion recovers
    decision_ns = 200.0;
    @(posedge clk);
    @(posedge clk);
    #1;
    if (timeout && !late) passed++;
    else begin $display("FAIL: no timeout with 200 ns decisions"); failed++; end
    decision_ns = 100.0;
    expect_code(-123.0, 389, 1, "after a timeout");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
