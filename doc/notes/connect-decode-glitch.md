# Connect drivers decoded from registers that change together

The controller decoded each DAC connect as clk low, running, this conversion, the step past the bit's decision and the sign in the raw code. The step and the raw code both change at each ready, and this_conversion and running change at the falling clk edge together with clk itself. In Icarus the decode pulsed for zero time at every falling edge, with the last conversion's bits, and at the first ready, with the step of the last conversion and the new raw code, so every bit of the last conversion was connected for an instant at one sign or the other. In gates these pulses last a gate delay or more and drive the DAC's transistor drivers, which can move charge between the bits at the wrong sign. The comparator enable (clk low, running and not the eleventh step) and the short delay choice were decoded the same way.

Each connect driver now comes straight from its own register, one for each sign of each bit, clocked by ready and set at the decision that decides the bit. The registers are cleared asynchronously while a conversion window is closed. The window is the exclusive or of two registers, one set at the falling edge that starts a conversion and one that follows it at the rising edge, so it moves once at each edge. The comparator enable is the window gated by a register set at the eleventh ready and cleared with the connects, and both inputs of that gate move in the same direction at every edge. The short delay choice is registered at each ready for the next decision and gated by this_conversion, which changes at a ready only from 0 to 1, when the choice is short.

At the ports the controller behaves as before: the logic test passes unchanged, including the decisions that take the short delay, and the old and new controllers give the same outputs at every half nanosecond of the connect-edge bench. That bench (tests/cases/connect_edges_tb.sv) counts the edges of every connect driver, the comparator enable and the short delay through calibration, conversions, a late period, a period without decisions, timeouts and a ready just after the rising edge. Each moves at most once each way in a period, with no pulse of zero width. The old controller fails it with 190 zero-width pulses. adc_dc at typical with the new controller wrote the same record as the old one, line for line (every conversion's decisions, conversion time, raw code and code), with max_error_lsb 0.024 and conv_time_ns 907.
