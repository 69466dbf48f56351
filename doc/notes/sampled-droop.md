# Sampled-node droop with the stacked empty-side switches

sampled_droop holds xp and xn through the sampler, with every DAC bit waiting and the comparator at rest, and reads them over a 1.4 us hold. At fast_hot the full-scale difference falls by 1.41 LSB and the common mode by 5.6 mV, against the 0.1 LSB that the architecture's block table allows the sampler. Typical gives 0.058 LSB and slow_cold 0.004 LSB. At fast_hot a 2 ns step limit in place of 10 ns moves the figure by 0.0003 LSB.

An operating point with xp and xn held by sources at 0.795 and 0.305 V (a scratch deck, not kept) puts 8 to 9 nA on each node at fast_hot, nearly all of it through the stacked empty-side connect switches of bits 8 to 5. Bit 8's stack takes 5.3 nA from the higher node and 4.3 nA from the lower one, and such differences move xp - xn. A waiting bit's empty plate is grounded and the stack's gates are at ground, so the device next to the plate has no negative gate drive. The midpoint rises only to 33 to 40 mV, and the stack leaks a third of what one 12 um NMOS leaks (4.9 against 15.5 nA with 0.55 V across it). The same single device with its source 0.2 V above its gate and bulk leaks 54 pA.

The bench keeps every bit waiting for the whole hold, which bounds a conversion. In the converter bit 8 connects after the first decision, and its stack then no longer holds xp and xn off ground. Weighting each bit's leakage difference by its wait at 127 ns a decision gives about a sixth of the bench's figure, near 0.23 LSB at fast_hot. That is an estimate and not a run.

With the supply ramped from zero in 1 ns instead of starting at its level, fast_hot gave 1.15 LSB, because the stack midpoints start near 0.3 V and take about 1 us to fall. The bench starts the supply at its level.
