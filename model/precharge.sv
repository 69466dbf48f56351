`timescale 1ns/1ps

module precharge (
    input  logic precharge,
    input  real  supply_offset,
    input  real  ripple_vpp,
    input  real  ripple_hz,
    input  real  current_scale,
    output logic pre_done,
    output real  held_charge,
    output real  held_voltage,
    output real  trip_rail,
    output real  release_time
);

  import model_parameters::*;

  // The DAC grounds the bus for about 40 ns after precharge rises, and IchL
  // starts only then, while Tc counts from the rising edge.
  localparam real RESET_TIME = 40e-9;

  // Each step ends early at the end of phase one, at the trip and at IchS off,
  // so the step only has to follow the ripple.
  localparam real STEP_LONGEST = 100e-9;
  localparam real STEPS_A_RIPPLE = 12.0;

  // what is left of a phase below two ticks of the simulator is over
  localparam real TIME_RESOLUTION = 2e-12;

  real charge, elapsed_tc, elapsed_td, now_s, step, v, tc_now, td_now, current, level, h;
  logic phase_one, tripped, tripping;

  function real supply(real t);
    return supply_at(t, supply_offset, ripple_vpp, ripple_hz);
  endfunction

  initial begin
    pre_done = 1'b0;
    held_charge = 0.0;
    held_voltage = 0.0;
    trip_rail = 0.0;
    release_time = 0.0;
  end

  always @(posedge precharge) begin : run
    pre_done = 1'b0;
    charge = 0.0;
    step = STEP_LONGEST;
    if (ripple_vpp != 0.0 && ripple_hz > 0.0 && 1.0 / (STEPS_A_RIPPLE * ripple_hz) < step)
      step = 1.0 / (STEPS_A_RIPPLE * ripple_hz);

    // bus reset
    now_s = $realtime * NS;
    elapsed_tc = RESET_TIME / interpolate_supply(TC, supply(now_s + 0.5 * RESET_TIME));
    elapsed_td = 0.0;
    phase_one = 1'b1;
    tripped = 1'b0;
    #(RESET_TIME / NS);
    if (!precharge) disable run;

    forever begin
      now_s = $realtime * NS;
      h = step;
      v = supply(now_s + 0.5 * h);
      tc_now = interpolate_supply(TC, v);
      td_now = interpolate_supply(TD, v);

      // the step ends where phase one ends, or where IchS stops td after the trip
      if (phase_one && (1.0 - elapsed_tc) * tc_now < h)
        h = (1.0 - elapsed_tc) * tc_now;
      if (tripped && (1.0 - elapsed_td) * td_now < h)
        h = (1.0 - elapsed_td) * td_now;

      // IchL in phase one, IchS after it
      current = current_scale * interpolate_supply(phase_one ? ICHL : ICHS, v);

      // or where the bus reaches vref + trip
      tripping = 1'b0;
      if (!tripped) begin
        level = bus_cap * (vref + interpolate_supply(TRIP, v));
        if (charge + current * h >= level) begin
          h = charge < level ? (level - charge) / current : 0.0;
          tripping = 1'b1;
        end
      end

      // A falling edge before the end ends the pre-charge, which then sets no pre_done.
      #(h / NS);
      if (!precharge) disable run;
      h = $realtime * NS - now_s;

      charge += current * h;
      elapsed_tc += h / tc_now;
      if (tripped)
        elapsed_td += h / td_now;
      if (phase_one && (1.0 - elapsed_tc) * tc_now < TIME_RESOLUTION)
        phase_one = 1'b0;
      if (tripped && (1.0 - elapsed_td) * td_now < TIME_RESOLUTION)
        break;
      if (tripping) begin
        tripped = 1'b1;
        trip_rail = rail_at($realtime * NS, supply_offset, ripple_vpp, ripple_hz);
      end
    end

    // IchS off, then the release charge to the end of the 2.4 us hold
    release_time = $realtime * NS;
    held_charge = charge + interpolate_supply(RELEASE, supply(release_time));
    held_voltage = held_charge / bus_cap;
    pre_done = 1'b1;
  end

endmodule
