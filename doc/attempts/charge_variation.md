# Attempts at charge_variation

The row limits the differential change of the held DAC charge for a 50 mV supply step to 0.4 LSB charge at every corner. precharge_step counts twice the change of the held bus charge against the LSB charge of 1.953 fC, because a floating bit moves the differential charge by twice its own charge.

| attempt | design | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| 1 | first cut of bias, detector, pretimer and dac on the schematic, sampled nodes held at 0.55 V in the bench | 0.055 | 0.514 | 0.206 | precharge_step, signoff sim at each corner |

At slow_cold the held bus voltage is 0.40455 V after the low step and 0.40487 V after the high step, 0.32 mV apart, so the trip point or the overshoot of the detector moves with the supply there. The detector's own block bench gave a trip shift of 0.03 mV and a td change of 0.64% for 50 mV at slow_cold with bench currents, so the rest comes with the real bias and the DAC load. This is the first of the three recorded attempts that the row needs before it can be judged out of reach.
