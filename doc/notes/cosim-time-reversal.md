# Time reversal in the Icarus shim near 1 ns

Every whole-converter run printed 'Error: time reversal (1e-09->9.967e-10) in Icarus Shim VPI!' once, and signoff voids a run with an ngspice error. The d_cosim wrapper delayed its reset by 1 ns so that the registers clocked by ready saw a reset edge. That delay was an event inside Icarus at 1 ns, so ngspice stepped to it, Icarus advanced, and ngspice then rejected the step and asked for an earlier time. The wrapper now starts its reset at 1 and drops it in the inactive region of time 0, which gives the same edge without any event after time 0. A 3 us run of the whole converter at typ printed no error, and its first record line shows the reset values of trim, gain and offset.
