`timescale 1ns/1ps

module dac (
    input  logic [8:0] positive,
    input  logic [8:0] negative,
    input  logic       positive_half,
    input  logic       negative_half,
    input  real        held_voltage,
    input  real        trip_rail,
    input  real        release_time,
    input  real        supply_offset,
    input  real        ripple_vpp,
    input  real        ripple_hz,
    output real        total,
    output real        attenuation
);

  import model_parameters::*;

  // release_table counts the charge to the end of a 2.4 us hold, so each bit
  // droops from there, a little upward if it connects sooner
  localparam real HOLD = 2.4e-6;

  // The transistor drivers pass no pulse shorter than their delay, so neither
  // does the model, and a zero-time glitch of the connect decode connects nothing.
  localparam real DRIVER_DELAY = 1.0;

  real contribution [0:9];
  logic connected [0:9];

  initial begin
    total = 0.0;
    attenuation = 1.0;
    for (int b = 0; b < BITS; b++) begin
      contribution[b] = 0.0;
      connected[b] = 1'b0;
    end
  end

  // step of xp - xn as bit b connects, positive for the connection that raises it
  function real bit_step(int b, real t);
    real held;
    held = held_voltage * $exp(-held_droop_rate * (t - release_time - HOLD));
    return step_table[b] * held / dac_bus_v
           + step_supply_table[b] * (rail_at(t, supply_offset, ripple_vpp, ripple_hz) - trip_rail);
  endfunction

  function real connected_sum();
    real sum;
    sum = 0.0;
    for (int b = 0; b < BITS; b++) sum += contribution[b];
    return sum;
  endfunction

  // The bits connect largest first, so the count of connected bits picks the share.
  function real held_share();
    int count;
    count = 0;
    for (int b = 0; b < BITS; b++) count += connected[b];
    return count == 0 ? 1.0 : attenuation_table[count - 1];
  endfunction

  genvar b;
  generate
    for (b = 0; b < BITS; b++) begin : bits
      logic up, down;
      if (b == HALF) begin : half
        assign #(DRIVER_DELAY) up = positive_half;
        assign #(DRIVER_DELAY) down = negative_half;
      end else begin : floating
        assign #(DRIVER_DELAY) up = positive[b];
        assign #(DRIVER_DELAY) down = negative[b];
      end

      // a bit connects once and stays until the rising clk edge returns it to the bus
      always @(up or down) begin
        if (!up && !down)
          contribution[b] = 0.0;
        else if (!connected[b])
          contribution[b] = (up ? 1.0 : -1.0) * bit_step(b, $realtime * NS);
        connected[b] = up || down;
        total = connected_sum();
        attenuation = held_share();
      end
    end
  endgenerate

endmodule
