`timescale 1ns/1ps

module model_bench;

  import model_parameters::*;

  localparam real HALF_PERIOD = 1666.667;
  localparam real PERIOD = 2.0 * HALF_PERIOD;
  localparam int NORMAL = 8;
  localparam int CALIBRATION_PERIODS = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real signal_level = 0.0;
  real signal_slope = 0.0;
  real signal_amplitude = 0.0;
  real signal_frequency = 0.0;
  real calibration_level = 0.46875;
  real ripple_vpp = 0.0;
  real ripple_hz = 0.0;

  logic [9:0] code;
  logic [10:0] raw_code;
  logic cal_done, late, timeout;

  converter dut (
      .clk(clk),
      .rst_n(rst_n),
      .signal_level(signal_level),
      .signal_slope(signal_slope),
      .signal_amplitude(signal_amplitude),
      .signal_frequency(signal_frequency),
      .calibration_level(calibration_level),
      .supply_offset(0.0),
      .ripple_vpp(ripple_vpp),
      .ripple_hz(ripple_hz),
      .current_scale(1.0),
      .cycle_scale(1.0),
      .offset_shift(0.0),
      .code(code),
      .raw_code(raw_code),
      .cal_done(cal_done),
      .late(late),
      .timeout(timeout)
  );

  always #(HALF_PERIOD) clk = ~clk;

  // record of each conversion in the form of the whole-converter benches' record,
  // written at each rising clk edge once the registers have taken their new values
  integer record;
  integer decisions = 0;
  integer conversion_mode = 0;
  realtime falling = 0;
  realtime conversion_time = 0;

  always @(negedge clk) begin
    $fflush(record);
    decisions = 0;
    conversion_mode = dut.logic_top.mode;
    falling = $realtime;
    conversion_time = 0;
  end

  always @(posedge dut.ready) begin
    decisions = decisions + 1;
    conversion_time = $realtime - falling;
  end

  always @(posedge clk)
    if (record != 0)
      $fstrobe(record, "%0.3f %0d %0d %0.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, conversion_mode, decisions,
               conversion_time, dut.logic_top.raw_code, dut.logic_top.code, dut.logic_top.cal_done,
               dut.logic_top.late, dut.logic_top.timeout, dut.logic_top.trim, dut.logic_top.gain,
               dut.logic_top.offset4);

  // input of each conversion
  string record_path, levels_path;
  real levels [$];
  real amplitude, ramp_from, ramp_to, level;
  integer count, signal_bin, file, started, captured, periods;
  bit ramp = 1'b0;

  initial begin
    record = 0;
    if (!$value$plusargs("record=%s", record_path))
      $fatal(1, "bench: no +record=FILE given");
    if (!$value$plusargs("ripple_vpp=%g", ripple_vpp))
      ripple_vpp = 0.0;
    if (!$value$plusargs("ripple_hz=%g", ripple_hz))
      ripple_hz = 0.0;

    if ($value$plusargs("levels=%s", levels_path)) begin
      file = $fopen(levels_path, "r");
      if (file == 0)
        $fatal(1, "bench: cannot open %s", levels_path);
      while ($fscanf(file, "%g", level) == 1)
        levels.push_back(level);
      $fclose(file);
      count = levels.size();
    end else if (!$value$plusargs("count=%d", count)) begin
      $fatal(1, "bench: give +levels=FILE or +count=N");
    end
    if (count < 1)
      $fatal(1, "bench: no conversions asked for");

    if ($test$plusargs("sine")) begin
      if (!$value$plusargs("amplitude=%g", amplitude) || !$value$plusargs("bin=%d", signal_bin))
        $fatal(1, "bench: a sine needs +amplitude and +bin");
      signal_amplitude = amplitude;
      signal_frequency = signal_bin / (count * PERIOD * NS);
    end else if ($value$plusargs("ramp_from=%g", ramp_from)) begin
      if (!$value$plusargs("ramp_to=%g", ramp_to))
        $fatal(1, "bench: a ramp needs +ramp_to");
      ramp = 1'b1;
    end else if (levels.size() == 0) begin
      $fatal(1, "bench: give +levels, +sine or +ramp_from");
    end

    record = $fopen(record_path, "w");
    if (record == 0)
      $fatal(1, "bench: cannot write %s", record_path);
    $fdisplay(record, "time_ns mode decisions conversion_ns raw code cal_done late timeout trim gain offset4");

    // A falling rst_n resets the registers that ready clocks, and it rises in a low half of clk.
    #1 rst_n = 1'b0;
    #(2.25 * PERIOD);
    rst_n = 1'b1;
  end

  // The level of each conversion is set just after the rising edge that starts
  // its period, while the sampler tracks.
  initial begin
    started = 0;
    captured = 0;
    periods = 0;
    forever begin
      @(posedge clk);
      #1;
      periods++;
      if (conversion_mode == NORMAL && captured < count)
        captured++;
      if (captured == count) begin
        $fflush(record);
        $fclose(record);
        $finish;
      end
      if (!cal_done && periods > CALIBRATION_PERIODS)
        $fatal(1, "bench: no calibration within %0d periods", CALIBRATION_PERIODS);
      if (periods > CALIBRATION_PERIODS + count + 4)
        $fatal(1, "bench: %0d of %0d conversions after %0d periods", captured, count, periods);

      if (dut.logic_top.mode == NORMAL && started < count) begin
        if (levels.size() > 0) begin
          signal_level = levels[started];
        end else if (started == 0 && ramp) begin
          // ramp from the first sampling edge
          signal_slope = (ramp_to - ramp_from) / (count * PERIOD * NS);
          signal_level = ramp_from - signal_slope * ($realtime + HALF_PERIOD) * NS;
        end
        started++;
      end
    end
  end

endmodule
