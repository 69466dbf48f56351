`timescale 1ns/1ns

// The shim reports a time reversal whenever ngspice rejects a step that Icarus
// has already passed by more than one tick, so the tick is 1 ns, longer than
// the benches' 0.5 ns step limit.

// d_cosim's Icarus shim passes 32 bits a port, and the bits of a vector port
// most significant first, so every port here is one bit and the order of
// the port list is the order of the nodes in the deck
module cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic ready,
    input  logic dec,
    input  logic pre_done,
    output logic sample_signal,
    output logic sample_cal,
    output logic sample_cross,
    output logic sample_short,
    output logic precharge,
    output logic comparator_enable,
    output logic trim0,
    output logic trim1,
    output logic trim2,
    output logic trim3,
    output logic trim4,
    output logic trim5,
    output logic positive0,
    output logic positive1,
    output logic positive2,
    output logic positive3,
    output logic positive4,
    output logic positive5,
    output logic positive6,
    output logic positive7,
    output logic positive8,
    output logic negative0,
    output logic negative1,
    output logic negative2,
    output logic negative3,
    output logic negative4,
    output logic negative5,
    output logic negative6,
    output logic negative7,
    output logic negative8,
    output logic positive_half,
    output logic negative_half,
    output logic code0,
    output logic code1,
    output logic code2,
    output logic code3,
    output logic code4,
    output logic code5,
    output logic code6,
    output logic code7,
    output logic code8,
    output logic code9,
    output logic raw0,
    output logic raw1,
    output logic raw2,
    output logic raw3,
    output logic raw4,
    output logic raw5,
    output logic raw6,
    output logic raw7,
    output logic raw8,
    output logic raw9,
    output logic raw10,
    output logic cal_done,
    output logic late,
    output logic timeout,
    output logic short_delay
);

  // ngspice writes an input only once it changes, so an undriven reset reads as
  // asserted. Its first value falls from 1 in the inactive region of time 0,
  // so every register clocked by ready sees a reset edge without getting a
  // clock. A delay here would put an event inside Icarus after time 0, and
  // ngspice reports a time reversal when it then rejects its step.
  logic reset_n = 1'b1;
  initial #0 reset_n = (rst_n === 1'b1);
  always @(rst_n) reset_n = (rst_n === 1'b1);

  control logic_top (
      .clk(clk),
      .rst_n(reset_n),
      .ready(ready),
      .dec(dec),
      .pre_done(pre_done),
      .sample_signal(sample_signal),
      .sample_cal(sample_cal),
      .sample_cross(sample_cross),
      .sample_short(sample_short),
      .precharge(precharge),
      .comparator_enable(comparator_enable),
      .short_delay(short_delay),
      .trim({trim5, trim4, trim3, trim2, trim1, trim0}),
      .positive({positive8, positive7, positive6, positive5, positive4, positive3, positive2, positive1, positive0}),
      .negative({negative8, negative7, negative6, negative5, negative4, negative3, negative2, negative1, negative0}),
      .positive_half(positive_half),
      .negative_half(negative_half),
      .code({code9, code8, code7, code6, code5, code4, code3, code2, code1, code0}),
      .raw_code({raw10, raw9, raw8, raw7, raw6, raw5, raw4, raw3, raw2, raw1, raw0}),
      .cal_done(cal_done),
      .late(late),
      .timeout(timeout)
  );

  // record of each conversion for the benches, written at each rising clk
  // edge once the registers have taken their new values
  integer record;
  integer decisions = 0;
  integer conversion_mode = 0;
  realtime falling = 0;
  realtime conversion_time = 0;

  initial begin
    record = $fopen("logic.txt", "w");
    $fdisplay(record, "time_ns mode decisions conversion_ns raw code cal_done late timeout trim gain offset4");
  end

  always @(negedge clk) begin
    $fflush(record);
    decisions = 0;
    conversion_mode = logic_top.mode;
    falling = $realtime;
    conversion_time = 0;
  end

  always @(posedge ready) begin
    decisions = decisions + 1;
    conversion_time = $realtime - falling;
  end

  always @(posedge clk)
    $fstrobe(record, "%0.3f %0d %0d %0.3f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, conversion_mode, decisions,
             conversion_time,
             logic_top.raw_code, logic_top.code, logic_top.cal_done, logic_top.late, logic_top.timeout,
             logic_top.trim, logic_top.gain, logic_top.offset4);

endmodule
