`timescale 1ns/1ps

module sampler #(
    parameter real SOURCE_RESISTANCE = 1e3
) (
    input  logic sample_signal,
    input  logic sample_cal,
    input  logic sample_cross,
    input  logic sample_short,
    input  real  signal_level,
    input  real  signal_slope,
    input  real  signal_amplitude,
    input  real  signal_frequency,
    input  real  calibration_level,
    output real  sample,
    output logic held
);

  import model_parameters::*;

  localparam real COMMON_MODE = 0.55;

  // The gate drivers pass no pulse shorter than their delay, so a zero-time
  // glitch of a select as the mode changes opens nothing.
  localparam real DRIVER_DELAY = 1.0;

  logic signal_gate, cal_gate, cross_gate, short_gate;
  assign #(DRIVER_DELAY) signal_gate = sample_signal;
  assign #(DRIVER_DELAY) cal_gate = sample_cal;
  assign #(DRIVER_DELAY) cross_gate = sample_cross;
  assign #(DRIVER_DELAY) short_gate = sample_short;

  real track_start, node_p, node_n;

  initial begin
    sample = 0.0;
    held = 1'b0;
    track_start = 0.0;
    node_p = COMMON_MODE;
    node_n = COMMON_MODE;
  end

  // differential source and its slope
  function real source(real t);
    return signal_level + signal_slope * t + signal_amplitude * $sin(2.0 * PI * signal_frequency * t);
  endfunction

  function real source_slope(real t);
    return signal_slope + 2.0 * PI * signal_frequency * signal_amplitude * $cos(2.0 * PI * signal_frequency * t);
  endfunction

  task hold(real differential, real slope);
    real track, tau_p, tau_n, target_p, target_n, thermal;
    track = $realtime * NS - track_start;

    // each side through the source and its gate into Cs
    tau_p = (SOURCE_RESISTANCE + sampler_resistance(differential)) * sample_cap;
    tau_n = (SOURCE_RESISTANCE + sampler_resistance(-differential)) * sample_cap;

    // first-order track of a slow input, which lags it by tau times its slope,
    // settled from the level that the node held
    target_p = COMMON_MODE + 0.5 * differential - tau_p * 0.5 * slope;
    target_n = COMMON_MODE - 0.5 * differential + tau_n * 0.5 * slope;
    node_p = target_p + (node_p - target_p) * $exp(-track / tau_p);
    node_n = target_n + (node_n - target_n) * $exp(-track / tau_n);

    // kT/C
    thermal = $sqrt(BOLTZMANN * (temp_c + 273.15) / sample_cap);
    node_p += thermal * gaussian();
    node_n += thermal * gaussian();

    // the trim short holds xp at xn
    if (short_gate) begin
      node_p = COMMON_MODE;
      node_n = COMMON_MODE;
    end

    sample = input_gain * (node_p - node_n);
    held = !held;
  endtask

  always @(posedge signal_gate or posedge cal_gate or posedge cross_gate)
    track_start = $realtime * NS;

  // hold at the falling edge of the path that tracked
  always @(negedge signal_gate) hold(source($realtime * NS), source_slope($realtime * NS));
  always @(negedge cal_gate) hold(calibration_level, 0.0);
  always @(negedge cross_gate) hold(-calibration_level, 0.0);

endmodule
