# Comparator delay ramp stopped the run at its trip

With the settling ramp on a cap_cmim, the mirror feeding it at all times and every node driven, a plain inverter on the ramp still stopped the timing run at default tolerances with "timestep too small" as the ramp crossed about 0.5 V, at typ and fast_hot. The run had taken 1 ns steps up to the crossing, and the inverter, the clock gate and the comparator reset all had to switch within the next step. A weak PMOS from the supply to the ramp, gated by the detect output, now makes the crossing regenerate on the ramp capacitor, so the detect output falls in a clean edge that a supply dip can't turn back. Resetting the core right after each decision, with a latch that holds the phase through the delay, was also tried and stopped more often.

The stops are not gone. In 1.6 us runs at fast_hot with eight copies that differ only by 1% in one latch PMOS width, ngspice stopped in 3 of 8 at a 1 ns maximum step, 2 of 8 with trtol 1, 5 of 8 at 2 ns and none at 0.7 ns or 0.5 ns, always at a ramp trip or a decision. A softer reset, a slower clock driver, a tail precharge and a stiffer or softer supply model each left 5 or 6 of 8 running. Once the first Newton attempt of a step fails, every shorter step fails too, down to 1e-21 s. A run through these events therefore needs a maximum step of 0.7 ns or less. The 0.5 ns limit cost 3521 points against 3200 for the 1.6 us run, while a spare PWL source with a breakpoint every 0.5 ns also ran all eight but took 14587 points.

The keeper that fed the ramp from waiting was removed later, because its regeneration inside one 0.8 ns step stopped whole-converter runs. waiting now carries 38 fF instead (see the note on whole-converter stops at self-timed events).
