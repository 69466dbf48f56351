`timescale 1ns/1ps

module sampled_nodes (
    input  logic held,
    input  real  sample,
    input  real  dac_total,
    input  logic sample_short,
    input  logic strobe,
    output real  seen
);

  import model_parameters::*;

  // xp - xn, where the held sample, the DAC's steps, the droop and the kick meet
  real difference, counted, changed;

  initial begin
    difference = 0.0;
    counted = 0.0;
    changed = 0.0;
    seen = 0.0;
  end

  // droop of the held difference
  task droop();
    difference *= $exp(-sampled_droop_rate * ($realtime * NS - changed));
    changed = $realtime * NS;
  endtask

  always @(held) begin
    difference = sample;
    counted = dac_total;
    changed = $realtime * NS;
  end

  // each connected bit adds its step
  always @(dac_total) begin
    droop();
    difference += dac_total - counted;
    counted = dac_total;
  end

  // The comparator decides on the difference before its own kick, which the
  // next evaluation sees.
  always @(posedge strobe) begin
    droop();
    if (sample_short)
      difference = 0.0;
    seen = difference;
    difference *= 1.0 + kick_gain;
  end

endmodule
