# slosar real-number model

The model replaces the sampler, the DAC, the comparator and the pre-charge core by real-valued equations in SystemVerilog, and wraps them around the controller RTL (rtl/control.sv and rtl/sequencer.sv), which it instantiates unchanged. Its parameters come from block runs at one corner, in the parameter file described below, and it runs in Icarus Verilog. It produces the records that are too long for the transistors: the gain error, the SNDR, the SNDR drop with ripple and the DNL, and it gives the pre-charged charge against supply for the comparison with the transistors.

## Blocks

| block | file | what it does |
|---|---|---|
| parameters | model/parameters.sv | reads the parameter file, interpolates the tables over supply and input, gives vdd(t) and the noise draws |
| sampler | model/sampler.sv | tracks the source or the calibration level on each side, holds xp - xn at the falling edge of the select |
| sampled nodes | model/sampled_nodes.sv | xp - xn after the hold: droop, each DAC step, the comparator's kick |
| pre-charge | model/precharge.sv | bus reset, phase one, phase two to the detector's trip, td, release charge, pre_done |
| DAC | model/dac.sv | the step of each bit as it connects, from the charge that it held |
| comparator | model/comparator.sv | decision times, threshold with trim, offset and noise, ready and dec |
| converter | model/converter.sv | the blocks around the controller |

The supply is vdd(t) = vdd + offset + ripple/2 sin(2 pi f t), where the offset, the peak-to-peak ripple and its frequency are inputs of the converter that the testbench drives. Every table over supply is read at the supply of the moment, linearly between its points and along its end segments beyond them.

### Pre-charge

The rising edge of precharge clears pre_done and empties the bus. The DAC's one-shot grounds the bus for 40 ns, during which Tc already counts. IchL then charges bus_cap until the fraction of Tc elapsed, integrated at the supply of each moment, reaches one. IchS follows until the bus charge reaches bus_cap (vref + trip), and runs td longer, again integrated over supply. At IchS off pre_done rises, and the release charge at that supply is added. The held charge is counted to the end of a 2.4 us hold, as the block run counts it. A falling edge of precharge before IchS off ends the pre-charge and pre_done stays low. The integration step follows the ripple, twelve steps a ripple period and at most 100 ns, and each step ends at the end of phase one, at the trip and at IchS off.

### DAC

A bit connects after its connect line has been steady for 1 ns, as the transistor drivers pass no shorter pulse. Its step is

step = polarity (step_table V_held / dac_bus_v + step_supply_table (rail(t) - rail(trip)))

where V_held is the held bus voltage, drooped at held_droop_rate from the end of the 2.4 us hold, and the polarity is positive for the connection that raises xp - xn. Each bit returns to the bus when its line falls.

The supply reaches a held plate through the channel of its bus switch, whose gate is pulled up from the DAC's bus gate rail. The rail follows the supply through a first-order filter of time constant 210 ns, so the model takes

rail(t) = vdd + offset + ripple/2 sin(2 pi f t - atan(w)) / sqrt(1 + w^2), with w = 2 pi f 210 ns.

### Sampler and sampled nodes

While a select is high, each side follows its source through the source resistance (1 kohm) and the gate's resistance ron(vin), read at the differential input for xp and at its negative for xn, into sample_cap. The input moves slowly against the time constant, so each side holds vin - tau dvin/dt, settled exponentially from its last level. Each side adds a kT/C draw at temp_c. At the falling edge of the select the held difference times input_gain goes to the sampled nodes, and the trim short holds it at zero. There it droops at sampled_droop_rate, each connected bit adds its step, and each evaluation of the comparator sees the difference and then scales it by 1 + kick_gain.

### Comparator

The first evaluation comes decision_time after comparator_enable rises, and each later one cycle_long or cycle_short after the last ready, as short_delay asks just after that ready. The model carries xp - xn referred to the held input, while the latch sees it shared with the plates of the bits connected so far. dec is set 1 ns before ready, high when a_n (xp - xn) > offset + (trim - 32) trim_step + noise draw, where a_n is attenuation_table after the n-th connection of the conversion and 1 before the first. The offset, its trim and the noise therefore weigh up to 2.3 times more in the late decisions than in the sign decision. When comparator_enable falls, ready falls 2 ns later and dec keeps its value.

### Bench inputs

The testbench drives the differential source (level + slope t + amplitude sin(2 pi f t), common mode 0.55 V), the calibration level (0.46875 V), the supply's offset and ripple, and three inputs that only benches use: a scale on the pre-charge currents, a scale on the comparator's times, and a shift of its threshold. None of them is a switch in the controller.

## Parameter file

parameters.txt holds one parameter a line, its name and then its values separated by spaces, in SI units, in any order. Every name must be present exactly once with its count of values, every value must be a number, the supply and input points must be evenly spaced, and the steps must rise from bit 0 to bit 8, or the run stops at time 0 with the reason. The path is given by +parameters=FILE. Tables over supply have nine values at the points of vdd_table. Bit tables have ten values, bit 0 to bit 8 and then the half bit, except attenuation_table, which runs in the order of connection, bit 8 first.

| name | values | meaning |
|---|---|---|
| vdd, vref, temp_c | 1 each | mean supply, detector reference (V) and temperature (C) of the corner |
| vdd_table | 9 | supply points, vdd - 0.1 V to vdd + 0.1 V (V) |
| ichl_table, ichs_table | 9 each | IchL and IchS into the bus held near vref (A) |
| tc_table | 9 | precharge rising to pre_l falling (s) |
| td_table | 9 | bus at vref + trip to IchS off (s) |
| trip_table | 9 | bus level at the detector's decision less vref (V) |
| release_table | 9 | held charge at the end of a 2.4 us hold, less bus_cap (vref + trip) and less the core's own overshoot (the bus slope times the time from the crossing to IchS off), so that it also holds the plates' lag behind the bus at the trip and the detector's kick as it switches (C) |
| bus_cap | 1 | capacitance of the bus with every bit on it (F) |
| dac_bus_v | 1 | bus voltage at which the steps were measured (V) |
| step_table | 10 | step of xp - xn as the bit connects, positive for the connection that raises it (V) |
| step_supply_table | 10 | change of the step per volt of the settled bus gate rail between the trip and the connection, from a supply step 440 ns before bit 8 (V/V) |
| input_gain | 1 | xp - xn at the end of sampling per volt of differential input |
| sampled_droop_rate, held_droop_rate | 1 each | fraction lost per second of xp - xn and of a waiting bit's charge (1/s) |
| offset, trim_step | 1 each | comparator threshold at trim 32 and its change per trim code (V) |
| noise | 1 | comparator rms input noise, an estimate from .noise (V) |
| kick_gain | 1 | fractional change of xp - xn at each evaluation |
| decision_time | 1 | falling clk edge to the first ready (s) |
| cycle_long, cycle_short | 1 each | ready to ready with the long and the short settling delay (s) |
| ron_input_table, ron_table | 9 each | differential input points, -0.5 to 0.5 V, and one side's gate resistance there (ohm) |
| sample_cap | 1 | Cs of one side with the parasitics on xp (F) |
| attenuation_table | 10 | share of the held difference that the latch sees after each connection, bit 8 first |

model/ideal.py writes ideal values from the design's nominal ones. They are not measured: binary steps, no noise, droop or kick, constant currents and times, no release charge, and a comparator offset of a quarter trim step. With no offset at all the calibration level lies exactly on the edge of a raw code, where the rounding of the arithmetic picks the code and can move the gain word by one part in 2000.

## Records and figures

model/run.py builds the model, runs one record a figure in vvp after the model's start-up and calibration, and prints `name = number` lines. Every record is written by the run of the same call, and a failed build or run, or a record with a missing or unparsed line, makes it exit non-zero. The comparator and kT/C draws use fixed seeds (the seed given, plus one a record).

| record | input | supply | figure |
|---|---|---|---|
| levels | ±0.4375 and ±0.1875 V, each dithered over 2 LSB in 32 conversions | 50 mVpp at 13.56 MHz | gain_error_lsb (corrected code) and gain_error_raw_lsb (raw code), the slope of a straight line through the codes over the full scale less 1024 LSB |
| sine | -1 dBFS on bin 435 of 1024 (127.44 kHz), 1024 conversions | 50 mVpp at 134.2 kHz | sndr_db |
| sine_quiet, sine_ripple | the same sine | none, and 200 mVpp at 13.56 MHz | sndr_drop_db, the first SNDR less the second |
| ramp | slow ramp from 5 LSB below to 5 LSB above the full scale, 16 conversions an LSB, no comparator or kT/C noise | DC | dnl_lsb, the largest DNL magnitude of the codes inside the ramp, from the code histogram |

The DNL record leaves the noise out, because a histogram of 16 conversions an LSB would read the noise's scatter as DNL, and noise only smooths the static DNL. Each record also prints its span, trim, gain and offset words and its counts of late and timed-out conversions. A gain word other than 32768 maps one or three raw half steps to some codes, so the DNL of the corrected code is near -0.5 LSB at those codes whenever the span is not one.

model/charge_bench.sv runs the pre-charge block alone at the corner's vdd - 25, - 12.5, 0, + 12.5 and + 25 mV without ripple and writes the held charge (bus_cap times the held bus voltage at the end of the 2.4 us hold) into model_charge.txt. Given the transistors' file (--transistor-charge), model/run.py prints charge_error_lsb, the largest difference of the two charges' change from their own value at vdd, counted twice against 1.953 fC.

`make model` runs all of this with the ideal parameters into build/model/.

## Logic bench

benches/logic.py runs the Icarus reset test of the controller (unknown_outputs) and then benches/logic_bench.sv, the self-checking bench around the model with ideal parameters at a span of 1.05, which prints failures and a line for each failed check.

| check | how |
|---|---|
| reset | every output of the controller and the model known and at its reset value, twice in each reset |
| start-up | the sampler path and the decisions of the periods after rising edges 1 to 10, and cal_done first at the rising edge that captures the fourth calibration conversion |
| trim | with the threshold shifted by 1.37 mV, the trim word within one step of the value that nulls the offset |
| calibration words | gain and offset words against the bench's own computation from the four captured raw codes |
| correction | codes against the words applied to their raw codes, and within one code of the input |
| saturation | ±0.55 V give exactly 1023 and 0 |
| late pre-charge | with the pre-charge currents at 0.2 for one period, late and timeout with that period's code and no decision, the next period correct |
| timeout | with the comparator three times slower for one period, timeout without late, the next period correct |
| late calibration | after a second reset, a starved first negative calibration is repeated, cal_done comes one period later, and the words follow from the accepted codes |

## Limitations

- The DNL is static, taken without noise and ripple.
- The bus reset time (40 ns) and the bus gate rail's time constant (210 ns, the typical figure of the dac_rail block bench, 171 to 252 ns over the corners) are constants of the model, not parameters.
- The kick scales the whole of xp - xn at each evaluation, so a kick that is a fixed fraction of the input over the large residues after bit 8 appears as a bit-weight error.
