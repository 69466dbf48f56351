# Attempts at charge_variation

The row limits the differential change of the held DAC charge for a 50 mV supply step to 0.4 LSB charge at every corner. precharge_step counts twice the change of the held bus charge against the LSB charge of 1.953 fC, because a floating bit moves the differential charge by twice its own charge.

| attempt | design | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| 1 | first cut of bias, detector, pretimer and dac on the schematic, sampled nodes held at 0.55 V in the bench | 0.055 | 0.514 | 0.206 | precharge_step, signoff sim at each corner |
| 2 | detector tail and well grounded while off, reference diodes on in every phase, IchL mirror at the reference's length; control through a driver on the stepped supply and xp, xn held by the sampler | 0.004 | 0.380 | 0.441 | precharge_step at default tolerances with a 1 ns maximum step, signoff sim at each corner |
| 3 | attempt 2 with phase two ended by the crossing itself (a third input on the pretimer's phase-two gate), four gates ahead of the run latch | not run | 0.621 | 0.065 | as attempt 2, slow_cold and fast_hot only |
| 4 | bus switches of bits 8, 7 and 6 at 2.4, 1.2 and 0.6 um with dummies of half that width, those bits 1.15, 0.55 and 0.2 units larger, bus reset stack at 1.2 um a side, every block on the schematic | 0.081 | 0.065 | 0.082 | precharge_step, signoff sim on signoff/slosar.toml with --schematic at each corner |
| 4, drawn detector and bias | attempt 4 with the detector and the bias extracted | 0.235 | 0.053 | 0.058 | precharge_step, signoff sim on signoff/slosar.toml and on signoff/detector.toml at each corner, the same figures from both |

At slow_cold the held bus voltage is 0.40455 V after the low step and 0.40487 V after the high step, 0.32 mV apart, so the trip point or the overshoot of the detector moves with the supply there. The detector's own block bench gave a trip shift of 0.03 mV and a td change of 0.64% for 50 mV at slow_cold with bench currents, so the rest comes with the real bias and the DAC load. This is the first of the three recorded attempts that the row needs before it can be judged out of reach.

Attempt 2 went at the switch-off kick on vcap. In the first cut the detector's tail floated once prec fell, and the tail device's gate, parked at vdd, pulled it up through its overlap by an amount that follows vdd, so the input pair's gate charge on vcap moved with the supply. The tail and the pair's well are now grounded while the detector is off, so the pair always ends in the same state. The detector and timer sinks no longer fall out of saturation at each turn-on, which kicked the reference and so IchS. The bench now drives the pre-charge control through an inverter pair on the stepped supply and holds xp and xn through the sampler at 0.55 V through 1 kohm a side. slow_cold is met at 0.380 (held bus 0.40027 V and 0.40051 V). fast_hot now misses at 0.441, and its held bus ends below vref (0.39866 V and 0.39899 V after the 2.4 us hold), so with the sampler's real hold in place the droop through the DAC's switches at fast_hot (review finding 15) is part of this figure.

Attempt 3 tested whether the supply moves the overshoot through the gate delays between the trip and the IchS switch. Ending phase two at the crossing lowered the held bus by about 0.5 mV at slow_cold, as expected of a shorter td, but the difference between the supply steps grew to 0.621 LSB charge there while fast_hot fell to 0.065. The gate delays are therefore not the main supply-dependent term, and the change was not kept. The figures of attempts 2 and 3 at each corner differ by more than their designs explain, so the next attempt should first measure how much of a 0.3 mV difference on vcap comes from the simulator, for example by repeating a run with a different maximum step.

The DAC was then reworked for the whole converter (one lumped instance a half bit, one switch set a bit with an NMOS-only charged side and bus dummies), which is no attempt at this row. With it, precharge_step at a 0.5 ns maximum step gives 0.283, 2.519 and 0.038 LSB charge at typ, slow_cold and fast_hot (signoff run of this landing before CI). At slow_cold the held bus ends 2.5 mV (low step) and 1.0 mV (high step) below vref after the hold, and phase one ends at 0.926 of vref, at the ceiling of its budget, so the next attempt starts from that droop and from a shorter Tc.

precharge_step now starts from the operating point at its supply, with the first pre-charge at 1 us instead of 20 us after a 1 ns ramp, which cut its run from about 11.6 minutes to about 3.7 in CI. At a 0.5 ns maximum step it gives 0.179, 2.259 and 0.009 LSB charge at typ, slow_cold and fast_hot (signoff sim at each corner, scratch clone), against 0.196, 2.180 and 0.126 before. The figure is sensitive to the run itself: the same bench gave 0.183 at typ with its pre-charges 10 us after the ramp, 0.258 with them 0.5 us earlier than now, and 0.270 with a 1 ns maximum step, so differences of about 0.08 LSB charge between runs are not a change of the design. slow_cold is missed by far more than that.

The sampler's calibration switches then also tracked the common mode for the first 0.4 us, so that the operating point at the full supply converges, and the IchL mirror went from 28 to 26 fingers to bring phase one under 0.92 of vref at slow_cold. Neither is an attempt at this row. The clean-clone CI run on commit 97b6d10 gives 0.104, 2.475 and 0.208 LSB charge at typ, slow_cold and fast_hot, and 0.248, 2.165 and 0.041 with the drawn detector and bias (signoff/detector.toml).

Attempt 4 went at the DAC's bus switches, which set the row at slow_cold. Each charged plate reaches the bus through one NMOS with its gate at vdd and its channel near vref, so at slow_cold the switch has only tens of mV of gate drive and is tens of kohm. While IchS runs, each plate lags the bus by its share of IchS times that resistance, the detector trips on the bus, and the plates and the bus then settle below vref by an amount that follows vdd. The bus switches of bits 8, 7 and 6 are now 2.4, 1.2 and 0.6 um with dummies of half that width. Those three bits hold 1.15, 0.55 and 0.2 units more so that the carries into them stay binary (see the note on the large bits made light by the wider bus switches), and the bus reset stack is 1.2 um a side so that every pre-charge starts from an empty bus (see the note on the bus reset). As the bus crosses vref at vdd - 25 mV, the plates of bits 8, 7, 6 and 5 lag it by 0.39, 0.48, 0.58 and 0.67 mV at slow_cold, and the largest of the four lags is 0.18 mV at typ and 0.12 mV at fast_hot (lag_mv). At slow_cold the held bus ends at 0.40427 V and 0.40430 V with the drawn detector and bias and at 0.40110 V and 0.40114 V on the schematic, and phase one ends at 0.72 and 0.70 of vref (ratio_tc). The row is met at every corner in both netlists.

Before the trim of the three bits, the same design gave 0.011, 0.009 and 0.025 LSB charge on the schematic and 0.187, 0.117 and 0.018 with the drawn detector and bias at typ, slow_cold and fast_hot. The trim adds 0.4% to the DAC, and the figures moved with it by up to 0.07 LSB charge, within the spread of about 0.08 between runs recorded above. With the wider bus switches alone and the old 0.3 um reset stack, the run with the drawn detector and bias at slow_cold gave 0.197 LSB charge, phase one at 0.86 of vref and a pre-charge of 1017 ns, because that reset left about 50 mV on the bus. The complete reset makes phase two supply that charge, so the pre-charge at slow_cold now takes 1396 ns at 1.055 V in precharge_step with the drawn detector and bias (1462 ns on the schematic) and 1402 ns and 1330 ns in precharge_ripple at 1.08 V with the 134.2 kHz and 13.56 MHz ripple (signoff sim on signoff/slosar.toml), against 1500 ns for precharge_time. Phase one at 0.72 of vref leaves room to raise IchL x Tc toward the 0.92 ceiling and win that time back.


With the bootstrapped sampler merged, the same bench at ngspice's default reltol gave 0.112 LSB charge at typ and 0.692 at slow_cold, where the held bus differed by 0.40 mV between the steps. The detector's trip moved by up to 2 ns between netlists that differ only in blocks away from the bus (see the note on the trip scatter of precharge_step), so precharge_step now runs at reltol 1e-4, where the slow_cold figure moves from 0.144 to 0.139 LSB charge between a 0.5 ns and a 0.4 ns step limit. The Tc capacitor then grew from 11.3 to 12.1 um, which brings phase one back to about 0.8 of vref, and the clean-clone CI run on commit 185c4bf gives 0.045, 0.126 and 0.076 LSB charge at typ, slow_cold and fast_hot with the drawn detector and bias, and 0.043 to 0.157 at the four crossings on the schematic (signoff sim of benches/blocks.toml at each crossing). The row is met at every corner.
