`timescale 1ns/1ps

module charge_bench;

  import model_parameters::*;

  localparam real HALF_PERIOD = 1666.667;

  logic precharge = 1'b0;
  real supply_offset = 0.0;
  logic pre_done;
  real held_charge, held_voltage, trip_rail, release_time;
  string path;
  integer file;

  precharge precharge_block (
      .precharge(precharge),
      .supply_offset(supply_offset),
      .ripple_vpp(0.0),
      .ripple_hz(0.0),
      .current_scale(1.0),
      .pre_done(pre_done),
      .held_charge(held_charge),
      .held_voltage(held_voltage),
      .trip_rail(trip_rail),
      .release_time(release_time)
  );

  initial begin
    load();
    if (!$value$plusargs("charge=%s", path))
      $fatal(1, "charge bench: no +charge=FILE given");
    file = $fopen(path, "w");
    if (file == 0)
      $fatal(1, "charge bench: cannot write %s", path);

    // Five DC supplies 12.5 mV apart around the corner's vdd. The held charge is the
    // bus capacitance times the held bus voltage at the end of the 2.4 us hold.
    for (int k = -2; k <= 2; k++) begin
      supply_offset = 12.5e-3 * k;
      #(HALF_PERIOD);
      precharge = 1'b1;
      #(HALF_PERIOD);
      if (!pre_done)
        $fatal(1, "charge bench: no pre_done at %.4f V", vdd + supply_offset);
      precharge = 1'b0;
      $fdisplay(file, "%.6f %.9e", vdd + supply_offset, held_charge);
    end
    $fclose(file);
    $finish;
  end

endmodule
