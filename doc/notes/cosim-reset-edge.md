# Sequencer left unknown after reset in d_cosim

In the second whole-converter run at typical the comparator enable and the connect drivers sat at the bridge's unknown level of 0.6 V from the first conversion on, so the DAC bits were half connected and vcap fell from 0.405 V to 0.28 V. ngspice writes a logic input only once it changes, so rst_n never gave the registers clocked by ready a reset edge, and they got no clock while in reset. The d_cosim wrapper now derives its reset with a 1 ns delay, so its first value is an edge that every register sees, and the Icarus reset test (bench logic) counts unknown outputs from the reset on.
