`timescale 1ns/1ps

// reset test: every output must be 0 or 1 from the reset on
module logic_reset;

  logic clk = 1'b0;
  logic rst_n;
  logic ready = 1'b0;
  logic dec = 1'b0;
  logic pre_done = 1'b0;
  logic [56:0] outputs;
  int unknown = 0;
  int checks = 0;

  cosim dut (
      .clk(clk), .rst_n(rst_n), .ready(ready), .dec(dec), .pre_done(pre_done),
      .sample_signal(outputs[0]), .sample_cal(outputs[1]), .sample_cross(outputs[2]),
      .sample_short(outputs[3]), .precharge(outputs[4]), .comparator_enable(outputs[5]),
      .trim0(outputs[6]), .trim1(outputs[7]), .trim2(outputs[8]), .trim3(outputs[9]),
      .trim4(outputs[10]), .trim5(outputs[11]),
      .positive0(outputs[12]), .positive1(outputs[13]), .positive2(outputs[14]),
      .positive3(outputs[15]), .positive4(outputs[16]), .positive5(outputs[17]),
      .positive6(outputs[18]), .positive7(outputs[19]), .positive8(outputs[20]),
      .negative0(outputs[21]), .negative1(outputs[22]), .negative2(outputs[23]),
      .negative3(outputs[24]), .negative4(outputs[25]), .negative5(outputs[26]),
      .negative6(outputs[27]), .negative7(outputs[28]), .negative8(outputs[29]),
      .positive_half(outputs[30]), .negative_half(outputs[31]),
      .code0(outputs[32]), .code1(outputs[33]), .code2(outputs[34]), .code3(outputs[35]),
      .code4(outputs[36]), .code5(outputs[37]), .code6(outputs[38]), .code7(outputs[39]),
      .code8(outputs[40]), .code9(outputs[41]),
      .raw0(outputs[42]), .raw1(outputs[43]), .raw2(outputs[44]), .raw3(outputs[45]),
      .raw4(outputs[46]), .raw5(outputs[47]), .raw6(outputs[48]), .raw7(outputs[49]),
      .raw8(outputs[50]), .raw9(outputs[51]), .raw10(outputs[52]),
      .cal_done(outputs[53]), .late(outputs[54]), .timeout(outputs[55]),
      .short_delay(outputs[56]));

  always #1666.667 clk = ~clk;

  // comparator stand-in, one decision every 100 ns while enabled
  always @(posedge dut.comparator_enable)
    while (dut.comparator_enable) begin
      #20 dec = $urandom_range(1);
      #1 ready = 1'b1;
      #30 ready = 1'b0;
      #49;
    end

  always @(posedge clk) begin
    #3 pre_done = 1'b0;
    #937 pre_done = 1'b1;
  end

  task automatic check();
    for (int k = 0; k < 57; k++)
      if ($isunknown(outputs[k])) unknown++;
    checks++;
  endtask

  initial begin
    rst_n = 1'b0;
    #5 check();
    repeat (4) begin
      #800 check();
    end
    rst_n = 1'b1;
    repeat (200) begin
      #337 check();
    end
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
