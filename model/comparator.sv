`timescale 1ns/1ps

module comparator (
    input  logic       comparator_enable,
    input  logic       short_delay,
    input  logic [5:0] trim,
    input  real        seen,
    input  real        attenuation,
    input  real        cycle_scale,
    input  real        offset_shift,
    output logic       strobe,
    output logic       ready,
    output logic       dec
);

  import model_parameters::*;

  // The latch evaluates the difference 2 ns before ready, sets dec 1 ns before
  // ready, and resets 2 ns after its clock is gated.
  localparam real EVALUATION = 2.0;
  localparam real LATCH = 1.0;
  localparam real RESET = 2.0;

  real next_ready, threshold;

  initial begin
    strobe = 1'b0;
    ready = 1'b0;
    dec = 1'b0;
  end

  // wait until a time in ns, or until the enable falls
  task automatic wait_until(real at);
    if (at > $realtime)
      fork
        #(at - $realtime);
        @(negedge comparator_enable);
      join_any
    disable fork;
  endtask

  initial forever begin
    @(posedge comparator_enable);
    next_ready = $realtime + decision_time * cycle_scale / NS;

    while (comparator_enable) begin
      wait_until(next_ready - EVALUATION);
      if (!comparator_enable) break;

      // evaluation
      ready = 1'b0;
      strobe = 1'b1;
      #(LATCH);
      strobe = 1'b0;
      // seen is referred to the held input, and the latch sees it attenuated
      threshold = offset + offset_shift + (real'(trim) - 32.0) * trim_step + noise * gaussian();
      dec = seen * attenuation > threshold;
      #(EVALUATION - LATCH);
      ready = 1'b1;

      // settling delay, short or long as the controller asks after this decision
      #(LATCH);
      next_ready += (short_delay ? cycle_short : cycle_long) * cycle_scale / NS;
    end

    // the gated clock resets the latch, and dec keeps its value
    #(RESET);
    ready = 1'b0;
  end

endmodule
