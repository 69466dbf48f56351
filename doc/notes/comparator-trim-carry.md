# Comparator trim lost monotonicity at the 31 to 32 carry

The first trim array drove every bit's MOS capacitors from a minimum inverter, and the matching array on q was tied straight to the rails. In comparator_block at typ the threshold at code 31 came out 0.1 mV above code 32, and code 32 itself sat 0.8 mV off zero. The 32-finger bit settles through the same driver resistance as the single-finger bit, so it takes part of its charge too late in the 2.5 ns integration and weighs less than the 31 units below it. Each driver is now scaled with its bit and q gets the same drivers with fixed inputs.
