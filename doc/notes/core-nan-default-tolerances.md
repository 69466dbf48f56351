# Core stops at default tolerances with NaN on pbias

With ngspice's default tolerances (trap, reltol 1e-3, chgtol 1e-14) precharge_ripple stopped with 'timestep too small' on xbias.pbias within a few ns of a pre-charge edge: the DAC's start edge, the end of Tc or the trip. After the stop every device in the deck reports NaN, so one Newton iteration produced a non-number that no shorter step could undo, and gear failed the same way. Four causes of soft nodes were found and removed. The detector and timer reference sinks were pulled to 0 V whenever their receiving block was off, so their cascodes kicked ncascode by 114 mV at each turn-on; the receiving diodes now take the 200 nA in every phase. The detector's first-stage tail, the ramp comparator's tail and both mirror gates floated at zero current while off; they are now grounded while off. Multi-finger devices carried source and drain perimeters shorter than their gate width (pd 0.76 um for a 2 um two-finger sink), which makes a negative sidewall junction; every perimeter now follows the kit's finger formulas. The pretimer and detector logic uses l 0.5 um, for edges near 1 ns. The core without the DAC then runs at the default 10 ns maximum step, but with the DAC it still stops at some edges, and the stop moves with any change of the circuit, the step limit or the solver (it passes at 1 ns and 5 ns and stops at 2 ns). The core benches therefore run with a 1 ns maximum step, KLU and xtrtol 7, and the first NaN has not been traced to a device.
