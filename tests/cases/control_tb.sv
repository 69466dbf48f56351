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

  logic sample_signal, sample_cal, sample_cross, sample_short, precharge, comparator_enable;
  logic [5:0] trim;
  logic [8:0] positive, negative;
  logic positive_half, negative_half;
  logic [9:0] code;
  logic [10:0] raw_code;
  logic cal_done, late, timeout;

  control dut (.*);

  real span = 1.0;
  real offset_steps = 0.0;
  real trim_step_lsb = 0.25;
  real input_lsb = 0.0;
  real sampled = 0.0;
  real decision_ns = 100.0;
  bit  late_precharge = 1'b0;
  int  passed = 0;
  int  failed = 0;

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

  // pre-charge ends 1 us after the rising edge, or only once the falling edge aborts it
  always @(posedge clk) begin
    #40 pre_done = 1'b0;
    if (!late_precharge)
      #960 pre_done = 1'b1;
  end
  always @(negedge clk) if (!pre_done) #5 pre_done = 1'b1;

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

  // asynchronous comparator loop
  initial begin
    forever begin
      @(posedge comparator_enable);
      while (comparator_enable) begin
        #20;
        if (!comparator_enable) break;
        dec = residue() > 0.0;
        #1 ready = 1'b1;
        #30 ready = 1'b0;
        #(decision_ns - 51);
      end
    end
  end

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
    if (code >= want - tolerance && code <= want + tolerance && !timeout) begin
      passed++;
    end else begin
      $display("FAIL: %s: input %.1f LSB gave code %0d, expected %0d +- %0d (timeout %b)",
               what, volts_lsb, code, want, tolerance, timeout);
      failed++;
    end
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

    // saturation at both ends with 5% over range, where the gain word exceeds one
    start(1.04, -2.0);
    expect_code(537.0, 1023, 0, "over range, span 1.04");
    expect_code(-537.0, 0, 0, "under range, span 1.04");
    start(1.05, 0.0);
    expect_code(537.0, 1023, 0, "over range, span 1.05");
    expect_code(-537.0, 0, 0, "under range, span 1.05");

    // a late pre-charge is flagged and the next conversion is right
    input_lsb = 200.0;
    late_precharge = 1'b1;
    @(negedge clk);
    #10;
    if (late) passed++;
    else begin $display("FAIL: late pre-charge not flagged"); failed++; end
    late_precharge = 1'b0;
    expect_code(200.0, 712, 1, "after a late pre-charge");

    // a slow comparator times out, and the next conversion recovers
    decision_ns = 200.0;
    @(posedge clk);
    @(posedge clk);
    #1;
    if (timeout) passed++;
    else begin $display("FAIL: no timeout with 200 ns decisions"); failed++; end
    decision_ns = 100.0;
    expect_code(-123.0, 389, 1, "after a timeout");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
