# Held sampler at the operating point of sampler_track

The first sampler_track deck held the sampler at time zero and started tracking at 0.5 us. At typical it ran, but at slow_cold the operating point failed (gmin and source stepping failed, then "timestep too small" on the initial time point) and every node read nan. The old, unboosted sampler failed the same way in the same deck, so the bootstrap was not the cause. With the sampler open, xp and xn have only the sampling capacitors, the comparator's gates and the off connect switches of the waiting DAC bits, so nothing sets their level.

The deck now starts with sample_signal high. The operating point then holds xp and xn at the input through the tracking gates, and it converges at slow_cold. In that state each bootstrap capacitor holds vdd minus the input and the boosted gate sits near vdd, so the first sample is taken with an unboosted gate. The record therefore starts at the second opening, after one hold has charged the capacitors. The on-resistance windows start the same way, with one 0.3 us hold before the gate tracks.
