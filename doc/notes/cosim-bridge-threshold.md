# Decisions counted twice by the bridges into the logic

The adc_bridge models into the logic had in_low 0.55 V and in_high 0.65 V. A time point between the two hands Icarus an unknown, and 0 to X to 1 is two rising edges, so conversions ended after 6 of 11 decisions and one clk edge skipped a mode. Every bridge into the logic now has one threshold at half the corner's supply (in_low = in_high = vdd/2). The controller's record in each whole-converter run counts the decisions of every conversion, and the benches fail when one has other than eleven.
