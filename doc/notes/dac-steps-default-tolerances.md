# dac_steps stops in the bias at default tolerances

At typ with ngspice's default tolerances, with and without KLU, dac_steps stopped with 'timestep too small' on xbias.pbias within a few ns of an IchL or IchS enable edge (16.94 us, the phase switch of the first pre-charge, in the last run), after singular-matrix warnings on the internal node of xbias.xcore.xresistor23. No DAC node was named. This is the bias fault already recorded as time step too small on pbias at the phase switch. Softer start and reset edges in the DAC (l 0.5u, a 0.3u bus reset) did not change it. Until the bias is mended the DAC figures come from the same deck run with method=gear reltol=1e-4 chgtol=1e-16 set in the configuration, not in the deck, which costs about 340 CPU s a run.

Later, on the circuit with the loaded self-timed nodes and the 0.5 ns step limit, the bench at default tolerances stopped instead at 3.333 us, at its first sampling edge while the supply was still ramping, at typ and at every crossing. The sampling edges in the ramp are gone from the bench, and with them the run completes at default tolerances, but it gives bit_error_lsb 0.68 at typ, because a bit step of 0.45 mV is about what reltol 1e-3 resolves on the sampled nodes. The deck now sets method=gear, reltol=1e-4 and chgtol=1e-16 itself, which gives 0.173, 0.206 and 0.282 LSB at typ, slow_cold and fast_hot (signoff sim at each corner).
