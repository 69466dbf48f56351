# Charged-side switches too weak at slow_cold

The first dac_steps run at slow_cold read an LSB of 0.19 mV against 0.45 mV at typ, so the DAC moved the sampled nodes by less than half its charge. Connecting bit 8 lifted its charged plate to 0.9 V, because the empty side closed first and dragged the floating plate up, and the minimum charged-side nmos (gate at 1.08 V, source at xp near 0.55 V, body effect on top) then took microseconds to bring it down to xp. A 1 um nmos measures 419 kohm there against 8.4 kohm at typ. The charged-side nmos now scales with the bit (24 um for bit 8 down to 0.3 um), and the empty-side stack has the same gate area so that their channel charges cancel between xp and xn.

The same run showed that a charged plate sent to a node 76 mV above the common mode still needs about 200 ns at slow_cold, so the bench no longer connects bit 7 with the same sign as bit 8 at zero input. It tells them apart with the calibration level sampled instead.
