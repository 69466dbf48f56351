# DAC bus driven below ground during the supply ramp

In the first dac_steps run vcap and the waiting charged plates fell to -0.25 V during the supply ramp and were still at -0.13 V when the first pre-charge began. The bench held the input common mode at 0.55 V from time zero, so while vdd was below it the empty-side pmos switches conducted from xp and xn into the empty plates, and the ground switches pulled the plates back down as the supply rose, taking the floating charged side with them. The bench common mode now rises with the supply, as the front end that drives it does.

## In the converter

The converter benches still apply the input common mode from time zero, so benches/ramp_state.sp runs the adc_dc deck's first 25 us with the bus and the waiting plates saved (make ramp_state, signoff sim at each corner). The bus and the waiting plates fell to -0.172, +0.004 and -0.094 V during the ramp at typ, slow_cold and fast_hot, and stood at -0.019, +0.009 and +0.095 V when the first pre-charge began at 10.5 us. That pre-charge falls in the first wait period, whose code is never used, since precharge follows clk as soon as rst_n is high. Before the second pre-charge the plates held 0.403, 0.404 and 0.395 V, as in every later period. The ramp's charge therefore ends with the first pre-charge, three periods before the discarded conversion and four before the trim.
