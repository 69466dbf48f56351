# Comparator latches at step limits above 0.8 ns

At a 1.6 ns step limit, with the pretimer's blanking loop loaded, adc_dc at typ went through all 74 us, but typ sample 1 stopped with 'timestep too small' at 56.03 us during a decision of a level conversion. At the last accepted points p and q were falling through 0.5 V, the step had grown to 1.3 ns over their smooth fall, and latchn had gone from 1.19 V to 0.73 V in the last step as the latch began to regenerate. The next step held the rest of the flip, and with it valid and the output latch.

Latch loads of about 110 fF instead of 54 fF took the runs at typ and slow_cold through at 1.6 ns, but the run at fast_hot then stopped at 39.12 us, at the same point of a decision with the step grown to 1.45 ns. The heavier latch also moved the figures. Those runs gave max_error_lsb 2 at typ and 2.976 at slow_cold, against 0.024 and 1.976 in the clean-clone CI run on d1364fe at 0.8 ns, trim went from 32 to 31 at typ, and conv_time_ns rose from 907 to 938 at typ and from 1180 to 1229 at slow_cold. The latch kept its 54 fF.

At a 1.2 ns step limit with the 54 fF latch, adc_dc at fast_hot stopped at 39.11 us in the same decision, the fifth of a calibration conversion. A copy of the deck that saved every node from 38.95 us showed latchp falling from 1.35 V to 0.83 V over the last three steps of about 1 ns, with valid and dec still low. valid had only gate loads, and dec and dec_b about 20 fF, so the NAND on valid and the output latch would have flipped inside the next step along with the end of the regeneration.

In the trial, dec and dec_b carried about 38 fF, valid about 20 fF, and ready_b about 46 fF instead of 30 fF so that ready stayed behind the slower dec. The same copy of the deck then went through 39.11 us and on to 40 us at fast_hot, with ready rising 2.0 ns after dec. A second copy that also gave the latch 86 fF went through as well and was not kept, since the main latch moves the figures. With these loads all eight whole-converter runs went through at 1.2 ns (see Attempt 4 in the attempts at simulation_cost), and the longest conversion grew by 41 ns at typ, 65 ns at slow_cold and 30 ns at fast_hot, and by up to 173 ns in the typ samples.

These loads were not kept in the design. At 1.2 ns the eight converter runs took no less analysis time than at 0.8 ns (Attempt 4 in the attempts at simulation_cost), so the converter benches keep the 0.8 ns limit, at which the unloaded nodes hold.
