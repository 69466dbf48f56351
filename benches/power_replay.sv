`timescale 1ps/1ps

// The logic inputs recorded in the power bench's ngspice run, applied to the
// mapped controller. Its nets are dumped from just before the window, and each
// code that it registers is written with its raw code for comparison with the
// co-simulated controller's record.
module control_replay;

  parameter longint WINDOW_START_PS = 0;
  parameter longint WINDOW_STOP_PS = 0;

  logic clk, rst_n, ready, dec, pre_done;
  wire sample_signal, sample_cal, sample_cross, sample_short, precharge, comparator_enable, short_delay;
  wire [5:0] trim;
  wire [8:0] positive, negative;
  wire positive_half, negative_half;
  wire [9:0] code;
  wire [10:0] raw_code;
  wire cal_done, late, timeout;

  control dut (
      .clk(clk), .rst_n(rst_n), .ready(ready), .dec(dec), .pre_done(pre_done),
      .sample_signal(sample_signal), .sample_cal(sample_cal), .sample_cross(sample_cross),
      .sample_short(sample_short), .precharge(precharge), .comparator_enable(comparator_enable),
      .short_delay(short_delay), .trim(trim), .positive(positive), .negative(negative),
      .positive_half(positive_half), .negative_half(negative_half), .code(code), .raw_code(raw_code),
      .cal_done(cal_done), .late(late), .timeout(timeout));

  initial begin
`include "stimulus.svh"
  end

  initial begin
    #(WINDOW_START_PS - 1);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
  end

  integer codes;
  initial codes = $fopen("replay_codes.txt", "w");

  always @(posedge clk)
    #1 $fdisplay(codes, "%0d %0d %0d", $time - 1, code, raw_code);

  initial begin
    #(WINDOW_STOP_PS + 10000);
    $fclose(codes);
    $finish;
  end

endmodule
