# Bus reset too weak for its window at slow_cold

At slow_cold the bus reset, two stacked 0.3/0.13 um NMOS, left the bus at 50 mV and bit 8's plate at 51 mV when its one-shot ended 38 ns after precharge rose (a scratch copy of precharge_step with the plates saved, second pre-charge, the bus switches of bits 8 to 6 already widened). Each pre-charge then started from about an eighth of its target charge, so phase one ended near 0.86 of vref instead of about 0.72, and the start level followed whatever the plates held before the reset. The stack is now 1.2/0.13 um a side, which left 0.005 mV on the bus and 0.18 mV on bit 8's plate in the same run.

The stack stays, because a single device at zero gate drive leaks more off the held bus. At fast_hot with 0.4 V across it, the 1.2 um stack leaks 213 pA against 59 pA for the 0.3 um stack and 154 pA for one 0.3 um device (operating point of a scratch deck). That takes about 0.37 mV off the held bus over a 2.4 us hold, the same for every waiting bit and the same at both supply steps.

A complete reset costs pre-charge time, because phase two now supplies the charge that the reset used to leave behind. precharge_step at slow_cold went from 1017 ns to 1396 ns (at 1.055 V, drawn bias and detector), with phase one at 0.72 of vref, and precharge_ripple at slow_cold gives 1402 ns and 1330 ns with the 134.2 kHz and 13.56 MHz ripple, against 1500 ns for precharge_time (966 and 969 ns in the clean-clone CI run on 97b6d10). Phase one has room to rise toward 0.92 of vref and take that time back.

The Tc capacitor in the pretimer then grew from 11.3 to 12.1 um, which raises IchL x Tc by about 15%. precharge_ripple at slow_cold then gives 1272 ns and 1201 ns with phase one at 0.795 of vref, and phase one ends at 0.795 to 0.837 over the locked corners and ripples and at 0.770 to 0.809 at the crossings (clean-clone CI run on commit 185c4bf and make crossings).
