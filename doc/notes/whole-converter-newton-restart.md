# Whole-converter runs stopped at comparator decisions

At ngspice's default tolerances the whole converter stopped with 'timestep too small' within a few us of reset, at a different time for each change of method, solver or step limit. After a failed Newton step ngspice cuts the step and starts again from the last iterate, and the kit's MOS models, compiled Verilog-A, take that iterate as their starting point, so once one iterate is wild no shorter step recovers (the pre-charge core showed NaN on every device after such a stop). Built-in SPICE devices fall back on their last accepted state there.

Two causes were mended. Steps longer than about 0.7 ns could cross a decision or a pre-charge edge in one stride, so every pre-charge and DAC bench limits the step to 0.5 ns. Even then runs at typ stopped at 22.5 us, 26.4 us and 29.7 us, each during a comparator decision of the trim or calibration conversions, where the input is near zero and the latch starts close to its balance point. The latch devices were 2 um and 1 um wide on nodes of a few fF, so a regeneration took tens of ps and lay inside one step. With 0.5 um and 0.3 um devices and 25 fF on each latch node it takes a few hundred ps, and the same three runs went through 31 us. A step limit during the conversions alone stopped at the first pre-charge, gmin 1e-10 stopped at the same decision, and gear passed one of the failing runs and stopped another.

One adc_sine run at 0.5 ns with the slower latch still stopped at a decision of its 28th sample, at 136 us. The whole-converter benches then limited the step to 0.4 ns, which made adc_sine too long for CI. The note on whole-converter stops at self-timed events gives the later fix, with which they run at 0.8 ns.

That slower latch cost little at the block level. comparator_block at slow_cold gives a decision of 11.1 ns for 0.25 mV (9.6 ns before) and the eleventh ready 1254 ns after en rises (1209 ns before), and comparator_noise at typ gives 58.7 uV rms (65.4 uV before), an estimate from .noise.
