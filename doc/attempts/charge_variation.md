# Attempts at charge_variation

The row limits the differential change of the held DAC charge for a 50 mV supply step to 0.4 LSB charge at every corner. precharge_step counts twice the change of the held bus charge against the LSB charge of 1.953 fC, because a floating bit moves the differential charge by twice its own charge.

| attempt | design | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| 1 | first cut of bias, detector, pretimer and dac on the schematic, sampled nodes held at 0.55 V in the bench | 0.055 | 0.514 | 0.206 | precharge_step, signoff sim at each corner |
| 2 | detector tail and well grounded while off, reference diodes on in every phase, IchL mirror at the reference's length; control through a driver on the stepped supply and xp, xn held by the sampler | 0.004 | 0.380 | 0.441 | precharge_step at default tolerances with a 1 ns maximum step, signoff sim at each corner |
| 3 | attempt 2 with phase two ended by the crossing itself (a third input on the pretimer's phase-two gate), four gates ahead of the run latch | not run | 0.621 | 0.065 | as attempt 2, slow_cold and fast_hot only |

At slow_cold the held bus voltage is 0.40455 V after the low step and 0.40487 V after the high step, 0.32 mV apart, so the trip point or the overshoot of the detector moves with the supply there. The detector's own block bench gave a trip shift of 0.03 mV and a td change of 0.64% for 50 mV at slow_cold with bench currents, so the rest comes with the real bias and the DAC load. This is the first of the three recorded attempts that the row needs before it can be judged out of reach.

Attempt 2 went at the switch-off kick on vcap. In the first cut the detector's tail floated once prec fell, and the tail device's gate, parked at vdd, pulled it up through its overlap by an amount that follows vdd, so the input pair's gate charge on vcap moved with the supply. The tail and the pair's well are now grounded while the detector is off, so the pair always ends in the same state. The detector and timer sinks no longer fall out of saturation at each turn-on, which kicked the reference and so IchS. The bench now drives the pre-charge control through an inverter pair on the stepped supply and holds xp and xn through the sampler at 0.55 V through 1 kohm a side. slow_cold is met at 0.380 (held bus 0.40027 V and 0.40051 V). fast_hot now misses at 0.441, and its held bus ends below vref (0.39866 V and 0.39899 V after the 2.4 us hold), so with the sampler's real hold in place the droop through the DAC's switches at fast_hot (review finding 15) is part of this figure.

Attempt 3 tested whether the supply moves the overshoot through the gate delays between the trip and the IchS switch. Ending phase two at the crossing lowered the held bus by about 0.5 mV at slow_cold, as expected of a shorter td, but the difference between the supply steps grew to 0.621 LSB charge there while fast_hot fell to 0.065. The gate delays are therefore not the main supply-dependent term, and the change was not kept. The figures of attempts 2 and 3 at each corner differ by more than their designs explain, so the next attempt should first measure how much of a 0.3 mV difference on vcap comes from the simulator, for example by repeating a run with a different maximum step.

The DAC was then reworked for the whole converter (one lumped instance a half bit, one switch set a bit with an NMOS-only charged side and bus dummies), which is no attempt at this row. With it, precharge_step at a 0.5 ns maximum step gives 0.283, 2.519 and 0.038 LSB charge at typ, slow_cold and fast_hot (signoff run of this landing before CI). At slow_cold the held bus ends 2.5 mV (low step) and 1.0 mV (high step) below vref after the hold, and phase one ends at 0.926 of vref, at the ceiling of its budget, so the next attempt starts from that droop and from a shorter Tc.

precharge_step now starts from the operating point at its supply, with the first pre-charge at 1 us instead of 20 us after a 1 ns ramp, which cut its run from about 11.6 minutes to about 3.7 in CI. At a 0.5 ns maximum step it gives 0.179, 2.259 and 0.009 LSB charge at typ, slow_cold and fast_hot (signoff sim at each corner, scratch clone), against 0.196, 2.180 and 0.126 before. The figure is sensitive to the run itself: the same bench gave 0.183 at typ with its pre-charges 10 us after the ramp, 0.258 with them 0.5 us earlier than now, and 0.270 with a 1 ns maximum step, so differences of about 0.08 LSB charge between runs are not a change of the design. slow_cold is missed by far more than that.

The sampler's calibration switches then also tracked the common mode for the first 0.4 us, so that the operating point at the full supply converges, and the IchL mirror went from 28 to 26 fingers to bring phase one under 0.92 of vref at slow_cold. Neither is an attempt at this row. The clean-clone CI run on commit 97b6d10 gives 0.104, 2.475 and 0.208 LSB charge at typ, slow_cold and fast_hot, and 0.248, 2.165 and 0.041 with the drawn detector and bias (signoff/detector.toml).
