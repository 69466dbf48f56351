# Sampler selects at the rising clk edge

sample_signal, sample_cal and sample_cross are clk gated by a decode of the mode register, and sample_short is a decode of it alone. The mode register changes only at the rising clk edge, so in gates any of the four can pulse for a clock-to-output delay and a few gate delays as the mode changes, and the four-bit mode can pass through other codes on the way (CAL_NEG2 to NORMAL is 0111 to 1000).

Every such pulse therefore falls in the first nanosecond of tracking. The conversion that the edge closes has taken its eleventh decision before the edge, and its result is captured at that edge from registers, so a pulse on the sampled nodes cannot reach a code. Tracking then lasts half a clk period, 1.67 us, against a time constant of about 2.4 ns for the 1 kohm source and gate into the 2 pF sampling capacitor, so whatever a wrong gate put on xp or xn for a nanosecond is gone by the end of tracking. A pulse that joins two sources, for example the signal and the crossed calibration level, runs current between them through 2 kohm and the gates for that nanosecond and moves neither.

This was reasoned from the RTL (rtl/control.sv, the sampler modes and the rising-edge block) and the sampler's time constant. No run shows such a pulse, because the logic is co-simulated at zero delay and the mapped netlist is replayed without gate delays.
