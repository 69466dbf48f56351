# DAC block run limited by its own time step

The first DAC block run took 120 s for 2.5 us. ngspice caps the time step at the tran step when that is smaller than a fiftieth of the run, so a 0.2 ns tran step forced 12,700 points. The benches now give a 10 ns tran step and let truncation error set finer steps where the circuit moves. An earlier bench stand-in for the pre-charge current switched off at a hard comparison with vref and chattered at the threshold; it was replaced by a smooth tanh switch.
