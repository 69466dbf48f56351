# Phase one short at slow_cold in the full core

In the full core precharge_step at slow_cold, IchL x Tc reached only 0.60 of the target charge, against 0.65 to 0.92, while a block bench with ideal currents gave 0.79. The IchL mirror had l 0.5 um against the reference's 1 um, so its current followed a different threshold and channel-length modulation from the reference at each corner, and the timer current it is compared with comes from the NMOS side of the reference. The mirror now has the reference's length with 28 fingers, and precharge_ripple prints IchL x Tc as the bus voltage at the end of phase one over vref. At 1.08 V with ripple it gives 0.79 at slow_cold and 0.83 at fast_hot.

Later, with the loaded Tc trip node of the pretimer and the DAC reworked for the whole converter, the same 28 fingers took phase one to 0.945 of vref at slow_cold in precharge_step and 0.948 in precharge_ripple, above the 0.92 ceiling. The mirror now has 26 fingers, which gives 0.824, 0.892 and 0.842 at typ, slow_cold and fast_hot in precharge_step, and pre-charges of 570 to 969 ns in precharge_ripple (signoff sim at each corner). In the same scratch runs of adc_dc, mismatch sample 4, which read every level 1 to 5 LSB high with 28 fingers, came within 1.02 LSB. Why a shorter phase one moved that sample was not traced.
