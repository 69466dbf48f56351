# Comparator delay ramp stopped the run at its trip

With the settling ramp on a cap_cmim, the mirror feeding it at all times and every node driven, a plain inverter on the ramp still stopped the timing run at default tolerances with "timestep too small" as the ramp crossed about 0.5 V, at typ and fast_hot. The run had taken 1 ns steps up to the crossing, and the inverter, the clock gate and the comparator reset all had to switch within the next step. A weak PMOS from the supply to the ramp, gated by the detect output, now makes the crossing regenerate on the ramp capacitor, so the detect output falls in a clean edge that a supply dip can't turn back. Resetting the core right after each decision, with a latch that holds the phase through the delay, was also tried and stopped more often.
