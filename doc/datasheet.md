# slosar datasheet

## Design

slosar converts a differential input of 1.0 Vppd full scale to a 10-bit offset binary code at 300 kS/s. It runs from a rectifier output of 1.08 to 1.32 V mean with 50 mVpp ripple and needs no reference regulator and no decoupling capacitor. The input is sampled on the top plates of two 2 pF cap_cmim capacitors while clk is high, through transmission gates whose NMOS is bootstrapped, so that its gate stays about 0.93 vdd above the input over the whole swing. During the same half period the DAC bus is grounded for about 40 ns and then filled by current: IchL for Tc, then IchS (about 330 nA at typical) until the charge detector sees the bus at vref. Tc ends when a copy of the IchL leg at a quarter of its fingers, switched with it, has charged the pretimer's capacitor to vref, so IchL x Tc is a finger ratio times a capacitor ratio and phase one ends near 0.82 of the target charge at every corner, whatever the reference's own spread. The detector's bias node idet has 1 pF to vdd, so that its tail current does not change with the phase of 13.56 MHz ripple at the trip. The pre-charged plates wait on the bus until their bit connects. Each bit's charged plate meets only the lower sampled node, so it connects through an NMOS alone and no PMOS drain couples the supply onto a held plate.

The DAC has one switch set a bit, shared by the bit's two halves, whose plates are wired crosswise so that both nodes see equal plate parasitics. Its unit is a 1.29 um square (2.70 fF), and each half bit is one cap_cmim instance with the summed area and perimeter of its units. Each bus switch has two dummies of half its width on the bus side, so the bits still waiting keep their charge as the larger bits leave. The bus switches of bits 8, 7 and 6 are 2.4, 1.2 and 0.6 um, so that at slow_cold their plates lag the bus by at most 0.58 mV while IchS runs, and the others are minimum devices. Their gates are pulled up from a rail that follows vdd through 206 kohm of rppd and 1.02 pF at typical (210 ns, 171 to 252 ns over the corners in the dac_rail block bench), so that their channels carry the supply's mean and slow ripple onto the held plates but only 5 to 7% of 13.56 MHz ripple. Bits 8 to 6 are trimmed together for their carries against the bits below them, and bits 4 to 0 and the half bit are sized net of their switches.

On the falling edge of clk the conversion starts once the pre-charge has ended. The StrongARM comparator holds its first evaluation 4 to 7 ns behind its enable, so that the sampler has opened. Eleven decisions connect the nine floating bits and the half bit with the polarity that reduces the residue. Each is followed by settling timed by the comparator's own delay ramp, long after bits 5 to 2 and 0.72 of that after bits 8 to 6, 1, 0 and the half bit, which settle sooner. The raw code has 11 bits in half-LSB steps. The controller corrects it with the stored gain and offset words and registers the code on the next rising edge of clk. Its registers on ready sit behind the library's integrated clock gates, so that each bit's registers are clocked only at the decision that sets them, the trim registers only while the trim is searched and checked, and the calibration words only during start-up.

## Operation

After rst_n is released the controller waits for the third rising edge of clk, discards the conversion of the period that it starts, searches the comparator trim in two periods with the sampled nodes shorted at the input common mode, and converts the calibration level twice in each polarity. The wait follows the startup bench, which settles IchS to 0.1% by 16.5 us at the slowest corner, so the trim starts about 4 us later. cal_done rises at the rising edge that captures the fourth calibration conversion. The trim, gain and offset words are measured once, at the supply mean and temperature of start-up, and are not tracked. The gain and DC-level figures hold for conversions at that supply mean, so after the supply mean moves, rst_n is taken low to calibrate again. pre_done is set only by the detector's accepted crossing and cleared by the rising edge. A pre-charge still running at the falling edge is ended there, the comparator stays off for that period, and the rising edge registers late and timeout with its code. A conversion still running at the next rising edge is closed with its remaining bits at zero and flagged as a timeout. A trim, check or calibration period that is late or times out is run again rather than stored.

| rising edge after release | mode of the period that it starts | sampler |
|---|---|---|
| 1 and 2 | wait | signal |
| 3 | discard | signal |
| 4 | trim search | short, both calibration paths |
| 5 | trim check, one step at most | short, both calibration paths |
| 6, 8 | calibration, positive | calibration level |
| 7, 9 | calibration, negative | calibration level crossed |
| 10 on | conversion | signal |

## Registers

| register | width | reset | meaning |
|---|---|---|---|
| trim | 6 | 32 | comparator trim, offset binary, a higher code raises the threshold |
| gain | 16 | 32768 | 1920 x 2^16 over the distance of the two polarity sums, so 32768 is a gain of one |
| offset4 | 13 | 4094 | four times the raw offset in half-LSB steps, the sum of the four calibration codes |
| raw_code | 11 | 0 | raw code of the last conversion, in half-LSB steps, captured at the rising edge |
| code | 10 | 512 | not a register: 512 + gain x (4 raw_code - offset4) / 2^18, rounded and saturated at 0 and 1023, formed from registers and settled within 100 ns of the rising edge; 512 until the capture that ends the discard period, and the default words until the capture after the one that stores the measured ones |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | rectifier output and ground |
| vinp, vinn | analog in | signal, common mode 0.55 V |
| vcalp, vcaln | analog in | calibration level, 0.46875 V differential |
| vref | analog in | detector reference, 0.4 V |
| clk | in | 300 kHz, 50% duty |
| rst_n | in | low until the supply has risen, and low again to calibrate anew after the supply mean moves |
| code[9:0] | out | corrected code |
| cal_done | out | calibration stored |
| late | out | no conversion in the period that gave this code, since its pre-charge had not ended at the falling edge |
| timeout | out | the conversion that gave this code was closed by the rising edge before its eleventh decision |

## Results

The whole-converter and pre-charge figures come from `signoff run` in the clean-clone CI run on commit b01d1c7, with the bias and the detector simulated from their extracted layouts and the other blocks from their schematics with estimated wire loads, and with the logic co-simulated through d_cosim. Each names its bench. The fixed-seed mismatch samples draw a value for each device in netlist order, and the detector and the DAC gained devices in commit 84c69e4, so the sample figures are not of the same dies as in runs before it. Block figures marked "block bench" come from the block benches of `make blocks`, each run once with `signoff sim` at the corner named. The comparator_block and sampled_droop figures ran on the circuit of commit cc93862, before the bias gained its Tc ramp leg, dac_steps before the sampler was bootstrapped and the pretimer changed, and sampler_track before the DAC's bus switches were widened.

| figure | typ | slow_cold | fast_hot | limit | bench |
|---|---|---|---|---|---|
| IchS settled within 10% after the ramp starts | 9.35 us | 11.17 us | 6.73 us | 20 us | startup |
| bias loop gain, peak, loop cut in the schematic halves | -9.42 dB | -9.42 dB | -9.45 dB | -3 dB | bias_loop |
| pre-charge done after the sampling edge, 1.08 V, 134.2 kHz ripple | 709 ns | 954 ns | 477 ns | 1500 ns | precharge_ripple |
| the same, 13.56 MHz ripple | 676 ns | 895 ns | 462 ns | 1500 ns | precharge_ripple |
| phase one end over vref, 1.08 V, 134.2 kHz ripple | 0.818 | 0.821 | 0.830 | 0.65 to 0.92 | precharge_ripple |
| pre-charge done after the sampling edge, flat 1.08 V, 20 fixed-seed mismatch samples | 600 to 960 ns | 804 to 1331 ns | 410 to 624 ns | 1500 ns | precharge_mismatch |
| phase one end over vref, the same samples | 0.780 to 0.856 | 0.778 to 0.861 | 0.797 to 0.865 | 0.65 to 0.92 | precharge_mismatch |
| differential charge change for a 50 mV step | 0.029 | 0.147 | 0.091 LSB charge | 0.4 | precharge_step |
| the same, in the detector's own configuration | 0.029 | 0.147 | 0.091 LSB charge | 0.4 | precharge_step, signoff/detector.toml |
| spread of the held charge at the end of six sampling periods, 50 mVpp 13.56 MHz ripple at the corner's supply mean | 0.56 | 0.59 | 0.65 LSB charge | 1 | precharge_ripple_charge |
| largest plate lag behind the bus at the trip | 0.17 mV | 0.66 mV | 0.11 mV | | precharge_step |
| bus capacitance | 1582 fF | 1711 fF | 1455 fF | | precharge_step |
| worst DC level error after calibration, at the supply mean of calibration, 13.56 MHz ripple, levels ±0.499, ±0.3125, ±0.1875 and ±0.0625 V, six of them on code centres | 0.02 LSB | 1 LSB | 1.02 LSB | 3 LSB | adc_dc |
| the same, unsaturated | 0.75 LSB | 1.41 LSB | 1.14 LSB | | adc_dc |
| gain error after calibration, a straight line through the eight levels' corrected values before rounding | +0.19 LSB | -1.28 LSB | +1.48 LSB | 2 LSB | adc_dc |
| the same over four fixed-seed mismatch samples at typ | -0.28, -0.45, -0.58, +0.33 LSB | | | 2 LSB | adc_dc |
| span (DAC range over sampled full scale) | 1.076 | 1.075 | 1.071 | 1.01 to 1.12 | adc_dc |
| trim word after the search | 32 | 32 | 32 | | adc_dc |
| longest conversion, end of sampling to the eleventh decision | 908 ns | 1180 ns | 734 ns | 1400 ns, 1260 ns with 10% margin at slow_cold | adc_dc |
| starved period, code, late and timeout | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | | adc_dc |
| the next period, error at +0.25 V | 0 LSB | 1 LSB | 1 LSB | | adc_dc |
| worst DC level error over four fixed-seed mismatch samples, the same levels and supply | 0.98, 1, 1, 1 LSB | | | 3 LSB | adc_dc |
| SNDR, -1 dBFS on bin 13 of 32, 134.2 kHz ripple | 59.19 dB | | | 54 dB | adc_sine |
| held-sample SNDR of the sampler, the adc_sine input | 75.6 dB | 78.2 dB | 75.2 dB | 67 dB | sampler_track (block bench) |
| the same, HD3 | -77.1 dBc | -84.1 dBc | -75.9 dBc | | sampler_track (block bench) |
| signal gate at 0.3, 0.55 and 0.8 V | 195, 204, 170 ohm | 250, 277, 227 ohm | 190, 190, 155 ohm | | sampler_track (block bench) |
| comparator decision, 0.25 mV | 10.9 ns | 15.0 ns | 9.4 ns | 20 ns | comparator_block (block bench) |
| comparator decision cycle, long and short delay | 107 and 81 ns | 148 and 110 ns | 85 and 66 ns | | comparator_block (block bench) |
| comparator, eleventh ready after enable | 1093 ns | not within the 1.45 us enable | 866 ns | | comparator_block (block bench) |
| comparator trim step | 0.190 mV | 0.142 mV | 0.232 mV | 0.25 mV | comparator_block (block bench) |
| comparator supply current | 3.07 uA | 2.42 uA | 4.13 uA | | comparator_block (block bench) |
| kick kept until the second evaluation, distance from a straight line | 0.008 LSB | 0.002 LSB | 0.043 LSB | 0.1 LSB | comparator_block (block bench, nodes held on ideal switches) |
| sampled-node droop over 1.4 us, every bit waiting | 0.057 LSB | 0.004 LSB | 1.41 LSB | 0.1 LSB | sampled_droop (block bench) |
| comparator input noise, estimated from .noise | 58.7 uV | | | 90 uV | comparator_noise (block bench, before the short delay was added) |
| detector input noise, estimated from .noise | 103 uV | not run | not run | 50 uV | detector_noise (block bench) |
| DAC bit steps and carries, worst deviation from binary | 0.034 LSB | 0.140 LSB | 0.132 LSB | | dac_steps (block bench, gear, reltol 1e-4, chgtol 1e-16) |
| DAC bus after the 40 ns reset, below ground | 1.75 mV | 1.63 mV | 1.48 mV | | dac_steps (block bench) |
| outputs unknown after reset | 0 | | | 0 | logic |
| failed checks of the logic bench around the model (77 checks) | 0 | | | 0 | logic |
| supply power at 1.2 V, three mid-scale conversions | 12.51 uW | | | 10 uW | power (analog 5.71 uW from ngspice, logic 6.80 uW from OpenSTA with that run's activity) |
| route violations of the controller | 0 | | | 0 | flow |
| worst slack at the slow and fast library corners, 5% derate | 0.253 and 0.087 ns | | | 0 | flow |

At slow_cold dac_steps gives the time that each bit takes to settle to a quarter LSB after its connect edge, which sets the comparator's delay after it.

| bit | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 | half |
|---|---|---|---|---|---|---|---|---|---|---|
| settling to a quarter LSB, ns | 54 | 34 | 43 | 59 | 77 | 91 | 98 | 54 | 13 | 3 |
| delay after it | short | short | short | long | long | long | long | short | short | short |

## Model results

The real-number model (doc/model.md) runs around the controller RTL with parameters that its own block runs measure at the same corner. The figures below come from the model bench in the clean-clone CI run on commit 0550304, on the schematics of the sampler, DAC, comparator and pretimer and the extracted bias and detector. The comparator sees the held difference attenuated by the bits connected so far, so its offset and noise weigh up to 2.3 times more in the last decisions than in the first. Over the four fixed-seed mismatch samples at typ the model gives an SNDR of 58.19, 57.25, 58.32 and 58.69 dB, a largest DNL of 0.81, 0.88, 0.75 and 0.56 LSB and trim words of 28, 28, 45 and 22. The DNL is taken without noise and ripple, and the SNDR drop compares 0 and 200 mVpp of 13.56 MHz ripple.

| figure | typ | slow_cold | fast_hot | limit | bench |
|---|---|---|---|---|---|
| gain error after calibration, at the supply mean of calibration | 0.32 LSB | 0.23 LSB | 0.63 LSB | 2 LSB | model |
| gain error before calibration | 72.6 LSB | 70.0 LSB | 75.4 LSB | reported | model |
| SNDR, -1 dBFS at 127.44 kHz, 50 mVpp 134.2 kHz ripple, 1024 samples | 58.56 dB | 59.03 dB | 56.60 dB | 56 dB | model |
| SNDR drop from 0 to 200 mVpp of 13.56 MHz ripple | 0.03 dB | 2.99 dB | 0.09 dB | 3 dB, stretch | model |
| largest DNL, slow ramp histogram | 0.62 LSB | 0.69 LSB | 1.00 LSB | 0.8 LSB, stretch, judged over four mismatch samples at typ | model |
| model against transistors, change of pre-charged charge over vdd ± 25 mV | 0.003 | 0.020 | 0.009 LSB charge | 0.3 | model |
| span, trim word | 1.076, 31 | 1.074, 31 | 1.079, 31 | | model |
| CPU time of the block runs and of the model | 312 and 22 s | 338 and 23 s | 290 and 20 s | | model |

The block runs gave these parameters in the same CI run (doc/notes/model-block-runs.md).

| parameter | typ | slow_cold | fast_hot |
|---|---|---|---|
| IchL and IchS at vdd | 1322.1 and 330.3 nA | 1070.0 and 267.4 nA | 1712.8 and 427.9 nA |
| Tc at vdd | 341.5 ns | 469.6 ns | 241.3 ns |
| detector delay from vdd - 0.1 V to vdd + 0.1 V | 62.32 to 61.36 ns | 83.06 to 80.08 ns | 44.73 to 44.73 ns |
| detector trip error | -76 to -95 uV | +137 to +118 uV | -772 to -820 uV |
| bus capacitance | 1582.2 fF | 1710.4 fF | 1454.2 fF |
| bit 8, bit 0 and half-bit steps | 266.49, 1.057, 0.538 mV | 265.41, 1.038, 0.511 mV | 267.78, 1.140, 0.632 mV |
| comparator offset and trim step | 199 and 192 uV | 129 and 144 uV | 271 and 234 uV |
| comparator input noise, estimated from .noise | 58.7 uV | 53.1 uV | 66.4 uV |
| decision time, long and short cycle | 16.2, 106.9, 81.1 ns | 22.6, 138.5, 104.2 ns | 13.8, 85.5, 66.1 ns |
| signal gate at -0.5, 0 and 0.5 V | 188, 197, 165 ohm | 236, 259, 215 ohm | 184, 182, 150 ohm |
| sampled and held droop rates | 81.8 and 55.3 /s | 6.32 and 48.0 /s | 2004 and 177 /s |
| held difference's share after bit 8 and after the half bit | 0.600 and 0.429 | 0.602 and 0.431 | 0.599 and 0.426 |

## Plots

Every plot below is drawn by doc/plots.py from the run folders of the clean-clone CI run on commit b01d1c7: adc_sine and adc_dc for the first two, and the model bench and precharge_ripple at typ for the next four. make plots draws the same plots from runs of its own at typ.

![Spectrum of the 32-code sine record at typ (adc_sine)](sine_spectrum.png)

![Code error of the eight DC levels at each corner (adc_dc)](dc_levels.png)

![Spectrum of the model's 1024-sample sine record at typ (model)](model_spectrum.png)

![DNL and INL of the model's slow ramp at typ (model)](model_linearity.png)

![Change of the pre-charged charge with supply, model and transistors, at typ (model)](charge_supply.png)

![A pre-charge at typ process and 1.08 V with 134.2 kHz ripple, phase one on IchL and phase two on IchS (precharge_ripple)](precharge_wave.png)

## Layout

The detector and the bias are drawn (layout/core.py). The detector is 47.2 by 29.4 um (1,387 um²), with its input pair in common centroid and its 1 pF idet filter over the vdd rail. The bias is 171.2 by 57.2 um (9,792 um²), with its 23 rppd segments side by side between two dummies and the reference, degenerated, output mirror and Tc ramp mirror fingers in one row symmetric about the reference. In each cell the pmos devices sit in a row over the nmos devices, with one metal3 track a net between them. The kit's KLayout DRC deck finds nothing in either, LVS matches both schematics, and the startup row holds on the extracted bias (signoff run of signoff/detector.toml and signoff/bias.toml). The other blocks are not drawn yet.

![The drawn detector, drawn by doc/layout_plot.py](detector_layout.png)

![The drawn bias, drawn by doc/layout_plot.py](bias_layout.png)

## Limitations

- A whole-converter clk period costs about 58 s of analysis in adc_dc in the clean-clone CI run on commit b01d1c7, against the 30 CPU s budget, at the 0.6 ns step limit that the kit's compiled MOS models need there with the loaded self-timed nodes, and CI took 59 minutes against 30 in that run. A 1.2 ns limit with more nodes loaded took no less time.
- At slow_cold with the block bench's 150 nA reference a long comparator decision cycle takes 148 ns, so the block bench sees no eleventh ready within its 1.45 us enable, while the converter's slow_cold run converts in 1179 ns.
- The detector's input noise (103 uV rms at typical, an estimate from .noise) is above its 50 uV budget.
- The comparator trim reaches -4.63 to +4.37 mV at slow_cold against about 5.4 mV of 3 sigma offset, and the comparator draws 3.07 uA at typical (about 3.7 uW) against 2.1 uW.
- The sampled nodes droop by 1.41 LSB over 1.4 us at fast_hot with every bit waiting, through the off empty-side connect stacks of the waiting bits, against 0.1 LSB.
- At slow_cold the plates of bits 8 to 5 lag the bus by up to 0.66 mV at the detector's trip, more than the bus switches were sized for, although charge_variation is met.
- bias_stability is measured with the loop cut in the schematic halves of the bias, beside the extracted cell, which has nothing to cut.
- The blocks' shortest benches were run once at four crossings of process, supply, temperature and passives (doc/crossings.md), outside CI, the bias and pre-charge benches on the circuit before the bias gained its Tc ramp leg. The trim range and the droop miss there as at slow_cold and fast_hot.
- The supply power is 12.51 uW at typical against 10 uW. The logic takes 6.80 uW against its 3.0 uW budget, though its registers on ready now sit behind clock gates.
- The model's SNDR falls by 2.99 dB at slow_cold as the 13.56 MHz ripple grows to 200 mVpp, at the edge of the 3 dB stretch row. Its DNL reaches 1.00 LSB at fast_hot and 0.81 and 0.88 LSB at typ mismatch samples 1 and 2.
- The gain error after calibration moves by more than 1 LSB between trapezoidal and gear integration of the same adc_dc deck (at ff, 1.32 V, 0 C, in Crossing runs, section Converter gain at the crossings), a large part of its 2 LSB limit.
- Of the blocks only the detector and the bias are drawn.
