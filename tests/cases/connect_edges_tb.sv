`timescale 1ns/1ps

// Counts the edges of every connect driver, comparator_enable and short_delay
// through calibration, conversions of several levels, a late period, a period
// without decisions, timed-out conversions and a ready that comes after the
// rising edge. Each edge is caught by its own process, so a pulse of zero
// width counts as two edges at one time.
module connect_edges_tb;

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

  real input_lsb = 0.0;
  real sampled = 0.0;
  real decision_ns = 100.0;
  bit  late_precharge = 1'b0;
  bit  comparator_dead = 1'b0;
  bit  ready_after_rise = 1'b0;
  int  passed = 0;
  int  failed = 0;

  always #(PERIOD / 2) clk = ~clk;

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

  always @(posedge clk) begin
    #3 pre_done = 1'b0;
    if (!late_precharge)
      #997 pre_done = 1'b1;
  end

  function automatic real residue();
    real r;
    r = sampled - (real'(trim) - 32.0) * 0.25;
    for (int k = 0; k < 9; k++) begin
      if (positive[k]) r += 2.0 ** k;
      if (negative[k]) r -= 2.0 ** k;
    end
    if (positive_half) r += 0.5;
    if (negative_half) r -= 0.5;
    return r;
  endfunction

  task automatic decide();
    dec = residue() > 0.0;
    #1 ready = 1'b1;
    #30 ready = 1'b0;
  endtask

  // comparator loop, and one late decision just after the rising edge on request
  initial begin
    forever begin
      @(posedge comparator_enable);
      while (comparator_enable && !comparator_dead) begin
        #20;
        if (!comparator_enable) break;
        decide();
        #(decision_ns - 51);
      end
    end
  end

  always @(posedge clk)
    if (ready_after_rise) begin
      #5 decide();
    end

  // edge bookkeeping, signal 0 to 8 positive, 9 to 17 negative, 18 and 19
  // the half bit, 20 comparator_enable, 21 short_delay
  localparam int SIGNALS = 22;
  logic [SIGNALS - 1:0] watched;
  assign watched = {short_delay, comparator_enable, negative_half, positive_half, negative, positive};

  int rises [SIGNALS];
  int falls [SIGNALS];
  realtime last_rise [SIGNALS];
  realtime last_fall [SIGNALS];
  int zero_width = 0;
  int periods = 0;

  genvar s;
  generate
    for (s = 0; s < SIGNALS; s++) begin : watch
      initial begin
        last_rise[s] = -1.0;
        last_fall[s] = -1.0;
      end
      always @(posedge watched[s]) begin
        rises[s]++;
        if (last_fall[s] == $realtime) zero_width++;
        last_rise[s] = $realtime;
        // a connect rises only at a ready while clk is low
        if (s < 20 && (clk || !ready)) begin
          $display("FAIL: connect %0d rose away from a ready in the low half at %t", s, $time);
          failed++;
        end
      end
      always @(negedge watched[s]) begin
        falls[s]++;
        if (last_rise[s] == $realtime) zero_width++;
        last_fall[s] = $realtime;
      end
    end
  endgenerate

  // both signs of one bit are never connected together
  always @(positive or negative or positive_half or negative_half)
    if ((positive & negative) != 0 || (positive_half && negative_half)) begin
      $display("FAIL: both signs of a bit connected at %t", $time);
      failed++;
    end

  // Each period runs from one falling edge to the next. A connect driver and
  // comparator_enable move at most once each way in it, and short_delay
  // twice, on after the first decision, off after the third, on after the
  // seventh and off at the falling edge.
  always @(negedge clk) begin
    #(PERIOD / 4);
    periods++;
    for (int k = 0; k < SIGNALS; k++) begin
      int limit;
      limit = (k == 21) ? 2 : 1;
      if (rises[k] > limit || falls[k] > limit) begin
        $display("FAIL: signal %0d made %0d rises and %0d falls in the period before %t", k, rises[k], falls[k], $time);
        failed++;
      end else begin
        passed++;
      end
    end
    #(PERIOD * 3 / 4 - 1);
    for (int k = 0; k < SIGNALS; k++) begin
      rises[k] = 0;
      falls[k] = 0;
    end
  end

  task automatic periods_at(input real level, input int count);
    input_lsb = level;
    repeat (count) @(posedge clk);
  endtask

  // read just before the rising edge, once the conversion is over
  int connected_periods = 0;
  always @(negedge clk) begin
    #(PERIOD / 2 - 10);
    if (positive != 0 || negative != 0) connected_periods++;
  end

  initial begin
    for (int k = 0; k < SIGNALS; k++) begin
      rises[k] = 0;
      falls[k] = 0;
    end
    rst_n = 1'b0;
    #(PERIOD * 1.3);
    rst_n = 1'b1;
    wait (cal_done);

    periods_at(0.0, 2);
    periods_at(300.2, 2);
    periods_at(-511.0, 2);
    periods_at(17.5, 1);

    // late pre-charge
    late_precharge = 1'b1;
    periods_at(-200.0, 1);
    late_precharge = 1'b0;
    periods_at(-200.0, 1);

    // comparator without decisions
    comparator_dead = 1'b1;
    periods_at(100.0, 1);
    comparator_dead = 1'b0;
    periods_at(100.0, 1);

    // timed out, with a decision in flight at the rising edge
    decision_ns = 160.0;
    periods_at(-90.0, 2);
    decision_ns = 100.0;
    ready_after_rise = 1'b1;
    periods_at(250.0, 1);
    ready_after_rise = 1'b0;
    periods_at(-3.0, 3);

    check_totals();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  task automatic check_totals();
    if (zero_width == 0) passed++;
    else begin
      $display("FAIL: %0d pulses of zero width", zero_width);
      failed++;
    end
    // the bench must have converted, or it proves nothing
    if (connected_periods >= 10) passed++;
    else begin
      $display("FAIL: only %0d periods connected a bit", connected_periods);
      failed++;
    end
  endtask

endmodule
