# Comparator kickback partly stays on the sampled nodes after reset

In comparator_block with the sampled nodes held by 2.2 pF, the first evaluation at typ shrank the sampled difference by 21.2 mV at 0.45 V and by 11.4 mV at 0.2 V, which is 4.7% and 5.7% of the input, so the kick is not a pure gain error. Most of it returns when the comparator resets, and 1 ns before the second evaluation 1.2 mV and 0.4 mV were left at typ and 0.6 mV and 0.25 mV at slow_cold. At fast_hot 11.3 mV and 6.6 mV were left, which was not explained before this note was written. The input pair kept its area, so the kick is not reduced, and its neutralisation is still open.
