`timescale 1ns/1ps

module converter (
    input  logic        clk,
    input  logic        rst_n,
    input  real         signal_level,
    input  real         signal_slope,
    input  real         signal_amplitude,
    input  real         signal_frequency,
    input  real         calibration_level,
    input  real         supply_offset,
    input  real         ripple_vpp,
    input  real         ripple_hz,
    input  real         current_scale,
    input  real         cycle_scale,
    input  real         offset_shift,
    output logic [9:0]  code,
    output logic [10:0] raw_code,
    output logic        cal_done,
    output logic        late,
    output logic        timeout
);

  import model_parameters::*;

  initial load();

  logic ready, dec, pre_done, strobe, held;
  logic sample_signal, sample_cal, sample_cross, sample_short, precharge, comparator_enable, short_delay;
  logic [5:0] trim;
  logic [8:0] positive, negative;
  logic positive_half, negative_half;
  real sample, dac_total, attenuation, seen, held_charge, held_voltage, trip_rail, release_time;

  control logic_top (
      .clk(clk),
      .rst_n(rst_n),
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
      .trim(trim),
      .positive(positive),
      .negative(negative),
      .positive_half(positive_half),
      .negative_half(negative_half),
      .code(code),
      .raw_code(raw_code),
      .cal_done(cal_done),
      .late(late),
      .timeout(timeout)
  );

  sampler sampler_block (
      .sample_signal(sample_signal),
      .sample_cal(sample_cal),
      .sample_cross(sample_cross),
      .sample_short(sample_short),
      .signal_level(signal_level),
      .signal_slope(signal_slope),
      .signal_amplitude(signal_amplitude),
      .signal_frequency(signal_frequency),
      .calibration_level(calibration_level),
      .sample(sample),
      .held(held)
  );

  sampled_nodes nodes_block (
      .held(held),
      .sample(sample),
      .dac_total(dac_total),
      .sample_short(sample_short),
      .strobe(strobe),
      .seen(seen)
  );

  precharge precharge_block (
      .precharge(precharge),
      .supply_offset(supply_offset),
      .ripple_vpp(ripple_vpp),
      .ripple_hz(ripple_hz),
      .current_scale(current_scale),
      .pre_done(pre_done),
      .held_charge(held_charge),
      .held_voltage(held_voltage),
      .trip_rail(trip_rail),
      .release_time(release_time)
  );

  dac dac_block (
      .positive(positive),
      .negative(negative),
      .positive_half(positive_half),
      .negative_half(negative_half),
      .held_voltage(held_voltage),
      .trip_rail(trip_rail),
      .release_time(release_time),
      .supply_offset(supply_offset),
      .ripple_vpp(ripple_vpp),
      .ripple_hz(ripple_hz),
      .total(dac_total),
      .attenuation(attenuation)
  );

  comparator comparator_block (
      .comparator_enable(comparator_enable),
      .short_delay(short_delay),
      .trim(trim),
      .seen(seen),
      .attenuation(attenuation),
      .cycle_scale(cycle_scale),
      .offset_shift(offset_shift),
      .strobe(strobe),
      .ready(ready),
      .dec(dec)
  );

endmodule
