# slosar datasheet

## Design

slosar converts a differential input of 1.0 Vppd full scale to a 10-bit offset binary code at 300 kS/s. It runs from a rectifier output of 1.08 to 1.32 V mean with 50 mVpp ripple and needs no reference regulator and no decoupling capacitor. The input is sampled on the top plates of two 2 pF cap_cmim capacitors while clk is high. During the same half period the DAC bus is grounded for about 40 ns and then filled by current: IchL for Tc, then IchS (about 330 nA at typical) until the charge detector sees the bus at vref. The pre-charged plates wait on the bus until their bit connects. Each bit's charged plate meets only the lower sampled node, so it connects through an NMOS alone and no PMOS drain couples the supply onto a held plate.

The DAC has one switch set a bit, shared by the bit's two halves, whose plates are wired crosswise so that both nodes see equal plate parasitics. Its unit is a 1.29 um square (2.70 fF), and each half bit is one cap_cmim instance with the summed area and perimeter of its units. The bus switches are minimum devices with two dummies on the bus side, so the bits still waiting keep their charge as the larger bits leave. Bits 4 to 0 and the half bit are sized net of their switches.

On the falling edge of clk the conversion starts once the pre-charge has ended. The StrongARM comparator holds its first evaluation 4 to 7 ns behind its enable, so that the sampler has opened. Eleven decisions, each followed by about 80 ns (typ) of settling from the comparator's own delay ramp, connect the nine floating bits and the half bit with the polarity that reduces the residue. The raw code has 11 bits in half-LSB steps. The controller corrects it with the stored gain and offset words and registers the code on the next rising edge of clk.

## Operation

After rst_n is released the controller waits for the third rising edge of clk, discards the conversion of the period that it starts, searches the comparator trim in two periods with the sampled nodes shorted at the input common mode, and converts the calibration level twice in each polarity. The wait follows the startup bench, which settles IchS to 0.1% by 16.5 us at the slowest corner, so the trim starts about 4 us later. cal_done rises at the rising edge that captures the fourth calibration conversion. A pre-charge still running at the falling edge is ended there and the conversion is flagged late. A conversion still running at the next rising edge is closed with its remaining bits at zero and flagged as a timeout.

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
| code | 10 | 512 | 512 + gain x (4 raw - offset4) / 2^18, rounded and saturated at 0 and 1023 |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | rectifier output and ground |
| vinp, vinn | analog in | signal, common mode 0.55 V |
| vcalp, vcaln | analog in | calibration level, 0.46875 V differential |
| vref | analog in | detector reference, 0.4 V |
| clk | in | 300 kHz, 50% duty |
| rst_n | in | low until the supply has risen |
| code[9:0] | out | corrected code |
| cal_done | out | calibration stored |

## Results

All figures are from the schematic with estimated wire loads, with the logic co-simulated through d_cosim in the whole-converter benches. Each names its bench. Rows judged by signoff come from the clean-clone CI run on commit 97b6d10 of `signoff run` on each configuration. Block figures marked "block bench" come from the block benches of `make blocks` at the corner named, each run once with `signoff sim`.

| figure | typ | slow_cold | fast_hot | limit | bench |
|---|---|---|---|---|---|
| IchS settled within 10% after the ramp starts | 8.63 us | 10.79 us | 6.41 us | 20 us | startup |
| the same, extracted bias | 9.03 us | 10.93 us | 6.55 us | 20 us | startup, signoff/bias.toml |
| IchS settled within 0.1% | 13.93 us | 16.49 us | 14.36 us | | startup |
| bias loop gain, peak | -9.42 dB | -9.42 dB | -9.45 dB | -3 dB | bias_loop |
| pre-charge done after the sampling edge, 1.08 V, 134.2 kHz ripple | 801 ns | 966 ns | 578 ns | 1500 ns | precharge_ripple |
| the same, 13.56 MHz ripple | 788 ns | 969 ns | 571 ns | 1500 ns | precharge_ripple |
| phase one end over vref, 1.08 V, 134.2 kHz ripple | 0.851 | 0.892 | 0.852 | 0.65 to 0.92 | precharge_ripple |
| differential charge change for a 50 mV step | 0.104 | 2.475 | 0.208 LSB charge | 0.4 | precharge_step |
| the same, drawn detector and bias | 0.248 | 2.165 | 0.041 LSB charge | 0.4 | precharge_step, signoff/detector.toml |
| bus capacitance | 1557 fF | 1685 fF | 1429 fF | | precharge_step |
| worst DC level error after calibration, 13.56 MHz ripple | 1.98 LSB | 2 LSB | 1 LSB | 3 LSB | adc_dc |
| span (DAC range over sampled full scale) | 1.064 | 1.059 | 1.066 | 1.01 to 1.12 | adc_dc |
| trim word after the search | 32 | 32 | 31 | | adc_dc |
| longest conversion, end of sampling to the eleventh decision | 1049 ns | 1344 ns | 846 ns | 1400 ns | adc_dc |
| recovery after the forced late pre-charge | 1 LSB | 0 LSB | 1 LSB | | adc_dc |
| worst DC level error over four fixed-seed mismatch samples | 1.02, 1, 1, 1.02 LSB | | | 3 LSB | adc_dc |
| SNDR, -1 dBFS on bin 13 of 32, 134.2 kHz ripple | 58.81 dB | | | 54 dB | adc_sine |
| comparator decision, 0.25 mV | 10.9 ns | 15.0 ns | 9.4 ns | 20 ns | comparator_block (block bench, slowed latch) |
| comparator, eleventh ready after enable | 1073 ns | not within the 1.45 us enable | 855 ns | | comparator_block (block bench, slowed latch) |
| comparator trim step | 0.190 mV | 0.142 mV | 0.232 mV | 0.25 mV | comparator_block (block bench, slowed latch) |
| kick kept until the second evaluation, distance from a straight line | 0.025 LSB | 0.004 LSB | 0.142 LSB | 0.1 LSB | comparator_block (block bench, slowed latch, nodes held on ideal switches) |
| sampled-node droop over 1.4 us, every bit waiting | 0.058 LSB | 0.004 LSB | 1.41 LSB | 0.1 LSB | sampled_droop (block bench) |
| comparator input noise, estimated from .noise | 58.7 uV | | | 90 uV | comparator_noise (block bench) |
| detector input noise, estimated from .noise | 103 uV | not run | not run | 50 uV | detector_noise (block bench) |
| DAC bit steps, worst deviation from binary | 0.173 LSB | 0.206 LSB | 0.282 LSB | | dac_steps (block bench, gear, reltol 1e-4, chgtol 1e-16) |
| outputs unknown after reset | 0 | | | 0 | logic |

## Plots

The first two are drawn by doc/plots.py from the clean-clone CI run on commit 97b6d10.

![Spectrum of the 32-code sine record at typ (adc_sine)](sine_spectrum.png)

![Code error of the eight DC levels at each corner (adc_dc)](dc_levels.png)

## Layout

The detector and the bias are drawn (layout/core.py). The detector is 45.8 by 14.0 um (641 um²), with its input pair in common centroid. The bias is 7,442 um², with its 23 rppd segments side by side between two dummies and the reference, degenerated and output mirror fingers in one row symmetric about the reference. In each cell the pmos devices sit in a row over the nmos devices, with one metal3 track a net between them. The kit's KLayout DRC deck finds nothing in either, LVS matches both schematics, and the startup row holds on the extracted bias (signoff run of signoff/detector.toml and signoff/bias.toml). The other blocks are not drawn yet.

![The drawn detector, drawn by doc/layout_plot.py](detector_layout.png)

![The drawn bias, drawn by doc/layout_plot.py](bias_layout.png)

## Limitations

- charge_variation misses at slow_cold (2.48 LSB charge against 0.4).
- A whole-converter clk period costs 37 to 45 s of analysis in the CI runs, against the 30 CPU s budget, at the 0.8 ns step limit that the kit's compiled MOS models allow with the loaded self-timed nodes, and CI takes 37 minutes against 30.
- At slow_cold with the block bench's 150 nA reference a comparator decision cycle takes 143 ns, so the block bench sees no eleventh ready within its 1.45 us enable, while the converter's slow_cold run converts in 1344 ns.
- The detector's input noise (103 uV rms at typical, an estimate from .noise) is above its 50 uV budget.
- The comparator trim reaches -4.63 to +4.37 mV at slow_cold against about 5.4 mV of 3 sigma offset, and the comparator draws 2.90 uA at typical (about 3.5 uW) against 2.1 uW.
- The kick that the comparator's first evaluation leaves on the sampled nodes is 0.142 LSB from a straight line at fast_hot, above the 0.1 LSB that the architecture allows.
- The sampled nodes droop by 1.41 LSB over 1.4 us at fast_hot with every bit waiting, through the off empty-side connect stacks of the waiting bits, against 0.1 LSB.
- The blocks' shortest benches were run once at four crossings of process, supply, temperature and passives (doc/crossings.md), outside CI. The trim range and the droop miss there as at slow_cold and fast_hot.
- There is no power figure, no real-number model and no flow run of the logic yet, and of the blocks only the detector and the bias are drawn.
