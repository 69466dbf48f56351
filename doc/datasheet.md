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

All figures are from the schematic with estimated wire loads, with the logic co-simulated through d_cosim in the whole-converter benches. Each names its bench. Rows judged by signoff come from the clean-clone CI run of `signoff run signoff/slosar.toml`. Block figures marked "block bench" come from the block benches of `make blocks` at the corner named, each run once.

DATASHEET_TABLE

## Limitations

- charge_variation misses at slow_cold with the reworked DAC (2.52 LSB charge against 0.4), and phase one ends at 0.926 of vref there, above its 0.92 ceiling.
- A whole-converter clk period costs far more than the 30 CPU s budget, because the kit's compiled MOS models need a 0.4 ns step limit.
- The detector's input noise (103 uV rms at typical, an estimate from .noise) is above its 50 uV budget.
- The comparator trim reaches -4.94 to +4.49 mV at slow_cold against about 5.4 mV of 3 sigma offset, and the comparator draws about 2.75 uW at typical against 2.1 uW.
- The kickback of the comparator's first evaluation is measured but not mended, and its nonlinear part is not yet given in LSB.
- No bench yet reads the droop of the sampled nodes at fast_hot, and the blocks have not been run at the crossings of the corners.
- There is no power figure, no real-number model, no drawn core and no flow run of the logic yet.
