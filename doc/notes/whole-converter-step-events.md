# Whole-converter stops at self-timed events

A step limit sets the cost of a whole-converter run. In scratch runs of the adc_dc deck at typ with the circuit before this change, stopped every 0.25 us to read ngspice's counters, a 0.25 us window with nothing switching, took 1262 Newton iterations at the 0.4 ns limit and 635 at 0.8 ns, two iterations a step either way, and a conversion added only 200 to 700 more. Device evaluation is 90% of the time, about 2.5 ms an iteration for the converter's 488 MOS. Halving the number of steps halves the cost, but every run at 0.6 ns or more with the first-cut comparator and pre-charge core stopped with 'timestep too small'.

Each stop was at an event that the circuit times itself, where no source puts a breakpoint. The runs were scratch copies of the adc_dc and adc_sine decks at typ with `save all` from a few us before the stop, read at the last accepted points.

| step limit | event at the stop |
|---|---|
| 10 ns (none given) | pretimer Tc comparator trips and its latch flips |
| 10 ns | DAC reset one-shot hands start to the pretimer |
| 2 ns, 1 ns, 0.8 ns | comparator delay ramp crosses its detector, whose keeper fed the ramp back |
| 2 ns, 1 ns | the same crossing with the keeper removed, waiting falls and the clock gate flips |
| 1.2 ns | StrongARM latch regenerates (0.25 to 0.8 ns steps already) |
| 0.8 ns | detector output crosses into the pretimer's accept latch |

ngspice's step control weighs charge against chgtol (1e-14 C), so a node of a few fF that swings the supply is invisible to it, and a whole gate cascade or latch flip can fall inside one step. Newton then fails on that step, and the compiled MOS models restart from its last iterate (see the note on whole-converter runs stopped at comparator decisions). In a 2 ns run the first step of every comparator event failed and was cut by eight, and the run ended at the fifteenth such event.

The fix gives each self-timed trigger enough charge for the step control to see it and slows each latch below the step. The comparator latch now has 0.5 um long cross devices and 54 fF a side, a time constant of about 1 ns instead of about 0.2 ns. The delay-ramp keeper is gone and waiting carries 38 fF. The pretimer's latch nodes, its Tc trip node and the detector output carry about 20 fF each.

With these a scratch adc_dc run at typ went through at 0.8 ns in 819 s of analysis, where the circuit before took 959 s at 0.6 ns in another scratch run and about 1270 s at 0.4 ns in CI, but the same circuit in an adc_sine run at 0.8 ns still stopped at 52.8 us, as the comparator's output latch (dec and dec_b, a few fF each) flipped inside one step. At 0.5 ns and 0.6 ns it stopped at 89 us. About 20 fF on dec and on dec_b, and 30 fF instead of 15 fF on ready_b so that ready still follows dec by 1.5 ns, took an adc_sine run at 0.8 ns through all 32 codes in 1642 s of analysis (signoff sim at typ in a scratch copy of the project, 58.87 dB), and every whole-converter run of the clean-clone CI run on commit 75ea4a2 went through.

comparator_block, run once at typ and once at slow_cold on the committed comparator, gives a decision of 10.9 ns and 15.0 ns for 0.25 mV, a decision cycle of 105 ns and 143 ns (121 ns at slow_cold before), dec settled 1.5 ns and 2.3 ns before ready, and 2.90 uA of supply current at typ. Its first evaluation takes 32.2 fC from each sampled node at typ and 31.5 fC at slow_cold, where the latch before took 20.6 fC at slow_cold. At slow_cold the eleventh ready no longer comes within the bench's 1.45 us enable. In CI the longest conversion at typ is 1049 ns, against 908 ns in the earlier typ run that stopped at 66.3 us.

Each run also prints a few 'XSPICE time is behind vtime' messages from the Icarus shim, when ngspice steps back less than one Icarus tick after handing the logic an edge. They are not ngspice errors, and their effect on the logic was not studied.
