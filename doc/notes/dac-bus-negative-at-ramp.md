# DAC bus driven below ground during the supply ramp

In the first dac_steps run vcap and the waiting charged plates fell to -0.25 V during the supply ramp and were still at -0.13 V when the first pre-charge began. The bench held the input common mode at 0.55 V from time zero, so while vdd was below it the empty-side pmos switches conducted from xp and xn into the empty plates, and the ground switches pulled the plates back down as the supply rose, taking the floating charged side with them. The bench common mode now rises with the supply, as the front end that drives it does.
