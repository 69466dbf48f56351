# Start-up gate fault still starts at fast_hot

With the start-up gate moved to pbias (tests/faults/startup_gate.patch), startup at typ and slow_cold ends with IchS near zero, but at fast_hot it passes with t_settle_us = 17.9. The weak-inversion beta multiplier has an unstable zero-current state, and at ff and 70 C leakage is large enough to start it within the run. The fault is therefore caught by the startup row at typ and slow_cold only, and the design was left as it is.
