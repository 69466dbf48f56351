`timescale 1ns/1ps

package model_parameters;

  localparam real PI = 3.141592653589793;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real NS = 1e-9;

  // tables over supply, each at the points of vdd_table
  localparam int ICHL = 0, ICHS = 1, TC = 2, TD = 3, TRIP = 4, RELEASE = 5;
  localparam int POINTS = 9;

  // bit tables run bit 0 to bit 8, then the half bit
  localparam int BITS = 10;
  localparam int HALF = 9;

  real vdd, vref, temp_c;
  real vdd_table [0:8];
  real supply_table [0:5][0:8];
  real bus_cap, dac_bus_v;
  real step_table [0:9];
  real step_supply_table [0:9];
  real input_gain, sampled_droop_rate, held_droop_rate;
  real offset, trim_step, noise, kick_gain;
  real decision_time, cycle_long, cycle_short;
  real ron_input_table [0:8];
  real ron_table [0:8];
  real sample_cap;

  // held difference's share left after each connection, bit 8 first
  real attenuation_table [0:9];

  // noise draws share one seed, and +noiseless turns every draw off
  integer seed = 1;
  real noise_on = 1.0;

  localparam int NAMES = 28;
  real row [0:15];

  function automatic string name_of(int index);
    case (index)
      0: return "vdd";
      1: return "vref";
      2: return "temp_c";
      3: return "vdd_table";
      4: return "ichl_table";
      5: return "ichs_table";
      6: return "tc_table";
      7: return "td_table";
      8: return "trip_table";
      9: return "release_table";
      10: return "bus_cap";
      11: return "dac_bus_v";
      12: return "step_table";
      13: return "step_supply_table";
      14: return "input_gain";
      15: return "sampled_droop_rate";
      16: return "held_droop_rate";
      17: return "offset";
      18: return "trim_step";
      19: return "noise";
      20: return "kick_gain";
      21: return "decision_time";
      22: return "cycle_long";
      23: return "cycle_short";
      24: return "ron_input_table";
      25: return "ron_table";
      26: return "sample_cap";
      27: return "attenuation_table";
      default: return "";
    endcase
  endfunction

  function automatic int name_index(string name);
    for (int k = 0; k < NAMES; k++)
      if (name_of(k) == name) return k;
    return -1;
  endfunction

  function automatic int value_count(int index);
    case (index)
      3, 4, 5, 6, 7, 8, 9, 24, 25: return POINTS;
      12, 13, 27: return BITS;
      default: return 1;
    endcase
  endfunction

  task automatic store(int index);
    case (index)
      0: vdd = row[0];
      1: vref = row[0];
      2: temp_c = row[0];
      3: for (int k = 0; k < POINTS; k++) vdd_table[k] = row[k];
      4: for (int k = 0; k < POINTS; k++) supply_table[ICHL][k] = row[k];
      5: for (int k = 0; k < POINTS; k++) supply_table[ICHS][k] = row[k];
      6: for (int k = 0; k < POINTS; k++) supply_table[TC][k] = row[k];
      7: for (int k = 0; k < POINTS; k++) supply_table[TD][k] = row[k];
      8: for (int k = 0; k < POINTS; k++) supply_table[TRIP][k] = row[k];
      9: for (int k = 0; k < POINTS; k++) supply_table[RELEASE][k] = row[k];
      10: bus_cap = row[0];
      11: dac_bus_v = row[0];
      12: for (int k = 0; k < BITS; k++) step_table[k] = row[k];
      13: for (int k = 0; k < BITS; k++) step_supply_table[k] = row[k];
      14: input_gain = row[0];
      15: sampled_droop_rate = row[0];
      16: held_droop_rate = row[0];
      17: offset = row[0];
      18: trim_step = row[0];
      19: noise = row[0];
      20: kick_gain = row[0];
      21: decision_time = row[0];
      22: cycle_long = row[0];
      23: cycle_short = row[0];
      24: for (int k = 0; k < POINTS; k++) ron_input_table[k] = row[k];
      25: for (int k = 0; k < POINTS; k++) ron_table[k] = row[k];
      26: sample_cap = row[0];
      27: for (int k = 0; k < BITS; k++) attenuation_table[k] = row[k];
    endcase
  endtask

  task automatic fail(string message);
    $fatal(1, "parameters: %s", message);
  endtask

  function automatic bit is_number(string token);
    byte c;
    if (token.len() == 0) return 1'b0;
    for (int k = 0; k < token.len(); k++) begin
      c = token[k];
      if (!((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  // The file is read once at time 0. Every name must be there exactly once with
  // its count of numbers, or the run stops.
  task automatic load();
    string path, line, token, name;
    integer file, count, scanned, first;
    bit found [0:NAMES - 1];
    int index;
    byte c;
    real value;

    if (!$value$plusargs("parameters=%s", path))
      fail("no +parameters=FILE given");
    if ($value$plusargs("seed=%d", seed))
      $display("noise seed %0d", seed);
    if ($test$plusargs("noiseless"))
      noise_on = 0.0;
    file = $fopen(path, "r");
    if (file == 0)
      fail($sformatf("cannot open %s", path));
    for (int k = 0; k < NAMES; k++) found[k] = 1'b0;

    while ($fgets(line, file)) begin
      count = 0;
      name = "";
      index = -1;
      first = -1;
      for (int k = 0; k <= line.len(); k++) begin
        c = 8'd32;
        if (k < line.len()) c = line[k];
        if (c != 8'd32 && c != 8'd9 && c != 8'd10 && c != 8'd13) begin
          if (first < 0) first = k;
        end else if (first >= 0) begin
          token = line.substr(first, k - 1);
          first = -1;
          if (count == 0) begin
            name = token;
            index = name_index(name);
            if (index < 0)
              fail($sformatf("unknown name %s", name));
            if (found[index])
              fail($sformatf("%s given twice", name));
          end else begin
            if (count > value_count(index))
              fail($sformatf("%s has more than %0d values", name, value_count(index)));
            scanned = $sscanf(token, "%g", value);
            if (scanned != 1 || !is_number(token))
              fail($sformatf("%s: %s is not a number", name, token));
            row[count - 1] = value;
          end
          count++;
        end
      end
      if (count == 0)
        continue;
      if (count - 1 != value_count(index))
        fail($sformatf("%s has %0d values, expected %0d", name, count - 1, value_count(index)));
      store(index);
      found[index] = 1'b1;
    end
    $fclose(file);

    for (int k = 0; k < NAMES; k++)
      if (!found[k])
        fail($sformatf("%s is missing from %s", name_of(k), path));
    check();
    $display("parameters read from %s", path);
  endtask

  function automatic bit evenly_spaced(real first, real last, int k, real point);
    real expected, tolerance;
    expected = first + (last - first) * k / (POINTS - 1);
    tolerance = 1e-3 * (last - first) / (POINTS - 1);
    return point > expected - tolerance && point < expected + tolerance;
  endfunction

  // The bit tables are read in the order bit 0 to bit 8, so a file written
  // largest bit first would stop here.
  task automatic check();
    if (vdd_table[POINTS - 1] <= vdd_table[0] || ron_input_table[POINTS - 1] <= ron_input_table[0])
      fail("vdd_table or ron_input_table does not rise");
    for (int k = 1; k < POINTS - 1; k++) begin
      if (!evenly_spaced(vdd_table[0], vdd_table[POINTS - 1], k, vdd_table[k]))
        fail("vdd_table is not evenly spaced");
      if (!evenly_spaced(ron_input_table[0], ron_input_table[POINTS - 1], k, ron_input_table[k]))
        fail("ron_input_table is not evenly spaced");
    end
    for (int k = 0; k < POINTS; k++) begin
      if (supply_table[ICHL][k] <= 0.0 || supply_table[ICHS][k] <= 0.0)
        fail("a pre-charge current is not positive");
      if (supply_table[TC][k] <= 0.0 || supply_table[TD][k] <= 0.0)
        fail("a pre-charge time is not positive");
      if (ron_table[k] < 0.0)
        fail("a sampler resistance is negative");
    end
    for (int k = 0; k < 8; k++)
      if (step_table[k + 1] <= step_table[k])
        fail("step_table does not rise from bit 0 to bit 8");
    if (step_table[HALF] >= step_table[0] || step_table[HALF] <= 0.0)
      fail("the half bit's step is not between zero and bit 0's");
    if (bus_cap <= 0.0 || sample_cap <= 0.0 || dac_bus_v <= 0.0 || input_gain <= 0.0)
      fail("a capacitance, dac_bus_v or input_gain is not positive");
    if (decision_time <= 0.0 || cycle_long <= 0.0 || cycle_short <= 0.0)
      fail("a comparator time is not positive");
    if (noise < 0.0)
      fail("noise is negative");
    for (int k = 0; k < BITS; k++)
      if (attenuation_table[k] <= 0.0 || attenuation_table[k] > 1.0
          || (k > 0 && attenuation_table[k] > attenuation_table[k - 1]))
        fail("attenuation_table is not falling within 0 to 1");
  endtask

  // Both tables are checked evenly spaced at load, so the segment follows from the first and last point.
  // The cast rounds, so half a segment less gives the segment below.
  function int segment(real x, real first, real last);
    int k;
    k = int'((x - first) / (last - first) * (POINTS - 1) - 0.5);
    if (k < 0) k = 0;
    if (k > POINTS - 2) k = POINTS - 2;
    return k;
  endfunction

  // linear between the points, and along the end segments beyond them
  function real interpolate_supply(int which, real v);
    int k;
    k = segment(v, vdd_table[0], vdd_table[POINTS - 1]);
    return supply_table[which][k] + (supply_table[which][k + 1] - supply_table[which][k])
           * (v - vdd_table[k]) / (vdd_table[k + 1] - vdd_table[k]);
  endfunction

  function real sampler_resistance(real differential);
    int k;
    k = segment(differential, ron_input_table[0], ron_input_table[POINTS - 1]);
    return ron_table[k] + (ron_table[k + 1] - ron_table[k])
           * (differential - ron_input_table[k]) / (ron_input_table[k + 1] - ron_input_table[k]);
  endfunction

  // vdd(t), the corner's mean with the bench's offset and ripple
  function real supply_at(real t, real supply_offset, real ripple_vpp, real ripple_hz);
    return vdd + supply_offset + 0.5 * ripple_vpp * $sin(2.0 * PI * ripple_hz * t);
  endfunction

  // The DAC's bus gates are pulled up from a rail that follows the supply
  // through an RC, so the ripple reaches them attenuated and late. The time
  // constant is the typical one of the dac_rail block bench, 171 to 252 ns
  // over the corners, and the block runs do not measure it.
  localparam real RAIL_TAU = 210e-9;

  function real rail_at(real t, real supply_offset, real ripple_vpp, real ripple_hz);
    real w;
    w = 2.0 * PI * ripple_hz * RAIL_TAU;
    return vdd + supply_offset
           + 0.5 * ripple_vpp / $sqrt(1.0 + w * w) * $sin(2.0 * PI * ripple_hz * t - $atan(w));
  endfunction

  function real gaussian();
    return noise_on * $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

endpackage
