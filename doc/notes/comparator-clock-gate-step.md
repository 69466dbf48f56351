# Comparator clock gate flipped inside one time step

With the split delay capacitor in the comparator, adc_dc at fast_hot stopped with 'timestep too small' at 55.74 us, before the fourth decision of a normal conversion. The same deck with the comparator's nodes saved from 55 us showed the delay ramp at 0.65 V, waiting falling through half the supply over about 10 ns, and the clock gate's output clock_b, a node of a few fF, starting to flip in the last accepted step. waiting carries 38 fF so that its own fall outlasts a step, but the nand that it drives has enough gain to flip clock_b within one 0.8 ns step as waiting crosses its threshold, and the run stopped there. The same crossing happens about 200 times a run, and the circuit before the split capacitor went through it in every recorded run, so the margin was thin rather than gone.

clock_b now carries about 20 fF, as the other self-timed nodes do. adc_dc then ran through at fast_hot, slow_cold and typ. The load adds about 2 ns to each clock edge, which lengthens a conversion by about 50 ns at slow_cold and 30 ns at fast_hot.
