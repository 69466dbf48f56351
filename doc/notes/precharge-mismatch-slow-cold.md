# Pre-charge over mismatch at slow_cold

precharge_mismatch runs the pre-charge core with the extracted bias and detector on a flat 1.08 V supply and holds its second pre-charge on for 3 us, so that a slow pre-charge still ends and its own time is read. On the circuit before this fix, its 20 fixed-seed samples at slow_cold gave pre_done 820 to 1751 ns after the sampling edge, three of them past 1500 ns and two past the falling edge at 1667 ns, and phase one ended at 0.636 to 1.061 of vref, eight of them outside the window of 0.65 to 0.92 and two above vref (signoff sim of precharge_mismatch at slow_cold). Tc alone spread from 629 to 1230 ns. Such a die flags its pre-charge late, never stores its calibration, or lets IchL x Tc rather than the detector set the charge.

## Cause

IchL x Tc compared currents from three different places. IchL was a copy of the reference branch on pbias, the Tc ramp current a copy of the NMOS diode's current through the bias's timer sink and then the pretimer's own PMOS mirror of two 0.5 x 0.5 um fingers in weak inversion. Each step added its own threshold mismatch, and the pretimer's pair alone, 0.5 um² a device in weak inversion, gives about 10% of current spread by an estimate from the kit's threshold mismatch of 2.2 mV um.

The reference itself also spreads. With the bias alone at ss, 1.08 V and 0 C, IchS varied with a sigma of 11.6% over 26 samples. Turning the kit's mismatch off in all but one group of devices at a time (schematic scratch runs) gave 12.7% from the NMOS mirror of the beta multiplier (two 1 x 4 um devices), 6.9% from the three reference fingers, 2% from the IchS mirror and under 1% from the degenerated device, the cascodes and the resistors. The NMOS mirror counts twice, because it sets the reference branch's share of the degenerated current and the 52 mV across the resistor.

## Fix

The bias now has a third output leg, a copy of the IchL leg at a quarter of its fingers on the same gate, cascode and switch drive, and its current charges the pretimer's Tc capacitor directly. IchL x Tc is then four times the ratio of that capacitor to the bus, and the reference's own spread cancels in it. The pretimer keeps its diode for the blanking and ramp comparator bias only. The IchL mirror went from 26 to 40 fingers and the Tc capacitor from a 12.1 to a 13.3 um square, so that phase one takes about 0.5 us at slow_cold and ends near 0.82 of vref. Since phase two is then short, the spread of the reference moves the total time far less.

After the fix the same bench gives, over 20 samples at each corner:

| corner | pre_done after the sampling edge | phase one end over vref |
|---|---|---|
| typ | 610 to 913 ns | 0.788 to 0.860 |
| slow_cold | 811 to 1263 ns | 0.787 to 0.866 |
| fast_hot | 418 to 595 ns | 0.806 to 0.871 |

The rows precharge_time_mismatch and phase_one_mismatch in signoff/slosar.toml hold these figures to 1500 ns and to 0.65 to 0.92 at every corner. Without mismatch, precharge_ripple now gives 708, 952 and 476 ns with 134.2 kHz ripple and 678, 898 and 460 ns with 13.56 MHz ripple at typ, slow_cold and fast_hot, precharge_step gives 0.041, 0.144 and 0.085 LSB charge, and startup 9.35, 11.17 and 6.73 us (signoff sim of each at every corner).

In adc_dc the gain and offset words at typ stayed the same, and three positive levels at typ and the -0.499 V level at slow_cold each came one raw step (0.54 LSB) away, so the worst code error went from 0.02 to 1 LSB at typ and from 1.98 to 2.98 LSB at slow_cold (signoff sim of adc_dc at typ on the former and the new circuit side by side, and the clean-clone CI run on commit 299ac63). The same pair of typ runs took 1713 and 1701 s of analysis, so the new legs cost no simulation time.

The reference's own spread remains, about 12% sigma on IchS at slow_cold. A scratch run with the NMOS mirror four times larger cut it only to 9%, since the three reference fingers remain, and would have needed the three sinks four times wider too, so it was not kept.
