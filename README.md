# slosar

slosar is a 10-bit, 300 kS/s charge-sharing SAR ADC macro on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd) for the sensor channel of a wireless-powered implant. It runs straight off a rippling rectifier supply with no reference regulator and no decoupling capacitor. Its DAC is filled by a self-timed two-phase pre-charge: a large current IchL runs for a fixed time Tc, then a small current IchS runs until a charge detector sees the DAC bus reach the bench reference vref. Only the part of the charge that moves with the supply is an error, and the common part is a gain error that the start-up calibration removes. The technique follows the Sensors 2018 self-timed pre-charge paper ("A reference-voltage regulator free SAR ADC with self-timed pre-charging for wireless-powered implantable medical devices"), section 2.

```
  vinp, vinn ───┐                                              clk, rst_n
  vcalp, vcaln ─┴─► sampler ──► xp, xn ──► comparator ──► ready, dec
                                 ▲                 ▲ trim          │
                                 │ charge sharing  │               ▼
                                dac ◄── connect ───┴──────── control ──► code[9:0]
                                 ▲ vcap   │ start            (sequencer,   cal_done, late, timeout
                                 │        ▼                  calibration,
   vref ──► detector ──► pretimer ──► bias (IchL, IchS)       correction)
                 ▲          │                                     │
                 └── vcap   └────────────── pre_done ─────────────┘
```

## Results

Every figure below comes from the clean-clone CI run on commit b01d1c7 (build/signoff/NAME/spec/values.csv of each configuration), with the bench named in each row. In signoff/slosar.toml the bias and the detector are simulated from their extracted layouts and the sampler, DAC, comparator and pretimer from their schematics with estimated wire loads, with the logic co-simulated through d_cosim. The model rows come from the model bench of the clean-clone CI run on commit 0550304, which set the model's rail constant to 210 ns. The transistor-level rows do not depend on that constant and come from the run on b01d1c7. The model rows come from the real-number model, whose parameters its own block runs measure on those netlists at the same corner. signoff/bias.toml and signoff/detector.toml judge the drawn blocks alone. No row is judged on a wholly extracted converter yet.

| row | limit | typ | slow_cold | fast_hot | run | state |
|---|---|---|---|---|---|---|
| startup, t_settle_us | at most 20 us | 9.35 | 11.17 | 6.73 | startup, in signoff/slosar.toml and signoff/bias.toml | met |
| bias_stability, peak_db | at most -3 dB | -9.42 | -9.42 | -9.45 | bias_loop, loop cut in the schematic halves | met |
| precharge_time, t_done_ns at 1.08 V, 134.2 kHz ripple | at most 1500 ns | 709 | 954 | 477 | precharge_ripple | met |
| precharge_time, t_done_ns at 1.08 V, 13.56 MHz ripple | at most 1500 ns | 676 | 895 | 462 | precharge_ripple | met |
| precharge_time_mismatch, t_done_ns at a flat 1.08 V, 20 samples a corner | at most 1500 ns | 600 to 960 | 804 to 1331 | 410 to 624 | precharge_mismatch | met |
| phase_one_mismatch, ratio_tc at a flat 1.08 V, 20 samples a corner | 0.65 to 0.92 | 0.780 to 0.856 | 0.778 to 0.861 | 0.797 to 0.865 | precharge_mismatch | met |
| charge_variation, dq_lsb | at most 0.4 LSB charge | 0.029 | 0.147 | 0.091 | precharge_step | met |
| ripple_charge, spread_lsb, held charge at the end of six sampling periods on 13.56 MHz ripple, at the corner's supply mean | at most 1 LSB charge | 0.56 | 0.59 | 0.65 | precharge_ripple_charge | met |
| charge_variation in signoff/detector.toml | at most 0.4 LSB charge | 0.029 | 0.147 | 0.091 | precharge_step | met, pending until the core is drawn |
| dc_levels, max_error_lsb at ±0.499, ±0.3125, ±0.1875 and ±0.0625 V (six on code centres), at the supply mean of calibration | at most 3 LSB | 0.02 | 1 | 1.02 | adc_dc | met |
| dc_levels_mismatch, max_error_lsb, four samples at typ, the same levels and supply | at most 3 LSB | 0.98, 1, 1, 1 | | | adc_dc | met |
| conversion_time, conv_time_ns | at most 1400 ns | 908 | 1180 | 734 | adc_dc | met |
| dc_gain_error, gain_error_lsb, a straight line through the eight levels' corrected values, at the supply mean of calibration | at most 2 LSB | 0.19 | 1.28 | 1.48 | adc_dc | met |
| dc_gain_error_mismatch, the same, four samples at typ | at most 2 LSB | 0.28, 0.45, 0.58, 0.33 | | | adc_dc | met |
| conversion_tt, sndr_db | at least 54 dB | 59.19 | | | adc_sine | met |
| reset_unknowns | 0 | 0 | | | logic (Icarus reset test) | met |
| gain_error, gain_error_lsb, at the supply mean of calibration | at most 2 LSB | 0.32 | 0.23 | 0.63 | model | met |
| gain_error_raw, gain_error_raw_lsb | reported | 72.6 | 70.0 | 75.4 | model | stretch |
| sndr, sndr_db | at least 56 dB | 58.56 | 59.03 | 56.60 | model | met |
| model_agreement, charge_error_lsb | at most 0.3 LSB charge | 0.003 | 0.020 | 0.009 | model | met |
| sndr_ripple_drop, sndr_drop_db | at most 3 dB | 0.03 | 2.99 | 0.09 | model | stretch, met |
| dnl, dnl_lsb, four samples at typ | at most 0.8 LSB | 0.81, 0.88, 0.75, 0.56 | | | model | stretch, missed at samples 1 and 2 |
| power, total_uw | at most 10 uW | 12.51 | | | power (analog 5.71, logic 6.80) | missed, pending |
| logic_bench, failures | 0 | 0 | | | logic (77 checks around the model) | met |
| route_violations | 0 | 0 | | | flow | met |
| slack_slow and slack_fast | at least 0 ns | 0.253 and 0.087 | | | flow | met |

The fixed-seed mismatch samples draw a value for each device in netlist order, and the detector and the DAC gained devices in commit 84c69e4, so the sample columns are not the same dies as in the runs before it.

signoff/pending lists each row that is not met with its reason, and the open items of the design that no row judges yet.

## Blocks

| block | file | contents |
|---|---|---|
| sampler | circuits/sampler.sp | transmission gates for the signal, the calibration level straight and crossed, and the trim short, one driver for each control, and the 2 pF sampling capacitors; the NMOS of each signal and calibration gate is bootstrapped by a 150 fF capacitor |
| dac | circuits/dac.sp | nine floating bits and the half bit, one lumped cap_cmim instance a half bit, one switch set a bit with NMOS-only charged side and bus dummies, bus switches of 2.4, 1.2 and 0.6 um for bits 8 to 6, the bus reset with its 40 ns one-shot, and the bit drivers, which pull the bus gates up from a rail filtered by 206 kohm of rppd and 1 pF (dac_rail block bench at typ) |
| comparator | circuits/comparator.sp | StrongARM latch with a six-bit capacitive trim, delayed first evaluation, output latch, ready detection and the settling delay ramp timed from icomp, with a short delay of 0.72 of the long one selected by the logic |
| bias | circuits/bias.sp | rppd beta multiplier with start-up, the IchL and IchS output legs with enables, a copy of the IchL leg at a quarter of its fingers that charges the pretimer's Tc capacitor, and three 200 nA reference sinks |
| detector | circuits/detector.sp | two-stage charge detector whose first stage is powered only while PreC is high, output held at not-crossed while PreC is low, with 1 pF from its bias node idet to vdd |
| pretimer | circuits/pretimer.sp | PreC latch with 50 ns blanking, the Tc one-shot whose cap_cmim the bias's copy of IchL charges to vref, so that IchL x Tc is a finger ratio times a capacitor ratio, the phase outputs, and the pre_done flag that only an accepted crossing sets and the rising clk edge clears |
| adc | circuits/adc.sp | the analog top with estimated wire loads |
| control | rtl/control.sv, rtl/sequencer.sv | SAR sequencer clocked by ready and started at the falling clk edge, connect drivers straight from registers, start-up wait, trim search, calibration with late periods repeated, saturated correction of the registered raw code, the settling delay of each decision, late and timeout beside the code, and clock gates on ready so that each bit's registers are clocked only at their own decision |
| model | model/, benches/model_blocks/ | real-number SystemVerilog model of the sampler, DAC, comparator and pre-charge around the controller RTL, and the block runs that give its parameters at each corner and sample (doc/model.md, doc/notes/model-block-runs.md) |
| flow | flow/ | the controller through the stock OpenROAD flow on ihp-sg13g2 at its slow and fast corners with a 5% derate |
| layout | layout/core.py, layout/rules.py | the detector and the bias drawn from IHP's PCells with gdstk, judged alone by signoff/detector.toml and signoff/bias.toml, and the project's own measure of the kit's LU.b and wide-line spacing rules |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | rectifier output, mean 1.08 to 1.32 V with 50 mVpp ripple, and ground |
| vinp, vinn | analog in | signal, 1.0 Vppd full scale, common mode 0.55 V, from 1 kohm a side |
| vcalp, vcaln | analog in | calibration level, 0.46875 V differential (480 LSB) |
| vref | analog in | detector reference, 0.4 V |
| clk | in | 300 kHz, 50% duty, high tracks and pre-charges |
| rst_n | in | low until the supply has risen, and low again to calibrate anew after the supply mean moves, since the trim, gain and offset words hold only at the supply mean and temperature of start-up |
| code[9:0] | out | corrected code, offset binary, one clk period of latency |
| cal_done | out | high once the trim, gain and offset words are stored |
| late | out | the pre-charge of the period that gave this code had not ended at the falling edge, so no conversion was made |
| timeout | out | the conversion that gave this code was closed by the rising edge before its eleventh decision |

## Use

On a fresh machine:

    make sim     # adc_sine, the whole converter at typical: prints its codes and SNDR
    make test    # builds from source, runs pytest and signoff run on every configuration in signoff/, prints signoff/pending
    make blocks  # the block benches at one corner (CORNER=typ), outside sign-off
    make crossings  # the blocks' shortest benches at the four crossing corners, outside sign-off
    make converter_crossings  # adc_dc at the six crossings of supply and temperature, outside sign-off
    make layout  # draws build/layout/detector.gds and bias.gds
    make rules  # measures LU.b and wide-line spacing on them with layout/rules.py
    make layout_plot  # draws doc/detector_layout.png and bias_layout.png, in the kit's python
    make model   # the real-number model on ideal parameters, into build/model
    make model_blocks  # the model's block runs at one corner (CORNER=typ), parameters.txt in the run folder
    make ramp_state  # the converter's bus and waiting plates through the supply ramp, at one corner
    make flow    # the controller through the stock OpenROAD flow, with its routing and slack figures
    make power   # the power bench at typical
    make plots   # the model and a pre-charge waveform at typical, then every datasheet plot

The tools that the project needs are ngspice 45 with d_cosim and the Icarus shim, Icarus Verilog, Yosys, Python 3 with NumPy, pytest and gdstk, the kit's Python ($PYTHON_EXE) with KLayout, GNU make, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

CI runs `.ci/run`, which installs the packages that it uses and calls `make test`. The configurations of the drawn blocks run beside the converter's at low priority, and the bias's own configuration runs the start-up fault. On this machine (8 cores) CI took 3544 s (59 minutes) on a clean clone of commit b01d1c7, and it ends in SIGNOFF OPEN for slosar and the detector and SIGNOFF PASS for the bias. That is over the 30 minutes that CI is sized for. The spec group took 3122 s, the planted faults 368 s, and the detector's configuration, at low priority, 2728 s for its spec group.

## Simulation cost

The whole-converter benches run at ngspice's default tolerances (reltol 1e-3, chgtol 1e-14, trapezoidal integration) with KLU, a 0.6 ns step limit for adc_dc and 0.8 ns for adc_sine. The kit's MOS models are compiled Verilog-A, and after a failed Newton step ngspice starts them again from the failed iterate, so a step that holds a whole latch flip or gate cascade can stop a run for good. The comparator, detector and pretimer therefore load their self-timed nodes so that those edges outlast a step and carry enough charge for the step control to see them (see the note on whole-converter stops at self-timed events). Between events the steps sit at the limit with two Newton iterations, while each comparator decision takes about a hundred steps of 5 to 100 ps whatever the limit, so a longer limit saves little (Attempt 4 in the attempts at simulation_cost).

An adc_dc run covers 74 us, the 10 us ramp and 19 clk periods of wait, trim, calibration, conversion, the starved period and its recovery. In the clean-clone CI run on commit b01d1c7 the seven adc_dc runs took 1283 to 1338 s of ngspice analysis time each at the 0.6 ns limit, about 58 s for each 3.33 us of the run with the ramp included, against the budget of 30 CPU s a period and 14 CPU minutes a run. At 0.8 ns they took 1128 to 1147 s in the run on 5a9cf49, but on commit 84c69e4 the run at fast_hot stopped at 48.8 us. adc_sine covers 147.3 us and took 2262 s (38 minutes against 25). The same decks took 1301 to 1424 s and 2646 s in the run on cc93862 and 1024 to 1084 s and 2036 s in the one on d1364fe, on circuits that differ little in size, and the runs do not show why. The converter has 549 MOS devices (DAC 270, sampler 78 with its bootstrap, comparator 72, pretimer 70, bias 34, detector 25) and one rppd outside the bias, and the bias and the detector are simulated with their extracted wiring. Device evaluation is about 90% of the time. precharge_step runs at reltol 1e-4 (see the note on the trip scatter of precharge_step) and takes about 5 minutes a run, precharge_ripple about 2 minutes and precharge_mismatch about a minute and a half. precharge_ripple_charge takes 15 to 17 s of analysis a run for its last transient, which weighs the bus, and about 6 minutes in all.

The model bench's block runs took 268 to 315 CPU s a corner or sample in the run on b01d1c7 and the model itself 17 to 27 s, against the 3 CPU minutes aimed at and the 12 that the architecture allows beside adc_sine. The power bench's ngspice run took 583 s of analysis, and the flow bench 840 CPU s by its own logs in the run on 5a9cf49. These run on the cores that adc_sine leaves idle. The whole-converter runs of the CI run on b01d1c7 (adc_dc, adc_sine and the power bench's run) add up to about 199 CPU minutes, which is about 100 minutes on 2 cores, and all of its runs to about 380 CPU minutes, an estimate that takes the six precharge_step runs at about five minutes each, since their logs give the analysis time of the last transient only, so on 2 cores CI would pass its hard limit of 120 minutes. CI was not run on 2 cores. Four attempts at a cheaper converter run are recorded in doc/attempts/simulation_cost.md. The last, a 1.2 ns step limit with more self-timed nodes loaded, took no less time, because each decision takes about a hundred short steps whatever the limit.

## Documents

doc/datasheet.md is the datasheet, doc/design_review.rst keeps the review table, doc/crossings.md holds the crossing runs, doc/notes/ holds one note for each design failure met on the way with its cause and fix, and doc/attempts/ records the attempts at a missed row. doc/plots.py draws the datasheet plots from the whole-converter runs of a signoff run (it needs matplotlib, which the project installs only for it).
