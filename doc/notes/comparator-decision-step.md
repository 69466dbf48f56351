# Comparator decisions depend on the time step at default tolerances

At slow_cold with ngspice's default trtol of 7, a single decision with 0.5 mV or 0.75 mV of input came out with the wrong sign when the maximum step was 0.5 ns or 1 ns, and right at 0.1 ns and 0.02 ns. With trtol 1, which ngspice sets whenever an XSPICE device is in the deck, the wrong signs stayed within 0.25 mV of the threshold at maximum steps of 0.2 ns to 2 ns. The threshold search in comparator_block therefore runs at a 0.1 ns maximum step and its timing run at 0.2 ns, and a whole-converter run that sets xtrtol to 7 should expect decision errors up to about 0.75 mV.
