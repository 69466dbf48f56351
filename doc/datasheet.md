# slosar datasheet

## Design

slosar converts a differential input of 1.0 Vppd full scale to a 10-bit offset binary code at 300 kS/s. It runs from a rectifier output of 1.08 to 1.32 V mean with 50 mVpp ripple and needs no reference regulator and no decoupling capacitor. The input is sampled on the top plates of two 2 pF cap_cmim capacitors while clk is high. During the same half period the DAC bus is grounded for about 25 ns and then filled by current: IchL (about 1 uA) for Tc, then IchS (about 330 nA) until the charge detector sees the bus at vref. The 512 pre-charged units wait on the bus until their bit connects, so no charged plate is held off by a single switch at zero gate drive.

On the falling edge of clk the conversion starts once the pre-charge has ended. Eleven decisions of the StrongARM comparator, each followed by about 80 ns of settling from its own delay line, connect the nine floating bits and the half bit with the polarity that reduces the residue. The raw code has 11 bits in half-LSB steps. The controller corrects it with the stored gain and offset words and registers the code on the next rising edge of clk.

## Operation

After rst_n is released the controller waits through seven rising edges of clk, which is 7 to 8 periods depending on the phase of the release, discards one conversion, searches the comparator trim in two periods with the sampled nodes shorted at the input common mode, and converts the calibration level twice in each polarity. cal_done rises at the rising edge that captures the fourth calibration conversion. A pre-charge still running at the falling edge is ended there and the conversion is flagged late. A conversion still running at the next rising edge is closed with its remaining bits at zero and flagged as a timeout.

| rising edge after release | mode of the period that it starts | sampler |
|---|---|---|
| before 7 | wait | signal |
| 7 | discard | signal |
| 8 | trim search | short, both calibration paths |
| 9 | trim check, one step at most | short, both calibration paths |
| 10, 12 | calibration, positive | calibration level |
| 11, 13 | calibration, negative | calibration level crossed |
| 14 on | conversion | signal |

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

RESULTS

## Limitations

LIMITATIONS
