# Attempts at simulation_cost

The budget of Budgets in the architecture is at most 30 CPU s a clk period for the whole converter at ngspice's default tolerances, 14 CPU minutes an adc_dc run and 25 an adc_sine run, so that CI stays within 30 minutes on 8 cores. The row is the project's own and stands in signoff/pending.

## What sets the cost

A scratch run of the adc_dc deck at typ over its first 17.5 us (ramp, wait and the first pre-charges and conversions, at the 0.8 ns step limit, with `rusage all`) took 22,657 time points and 55,341 Newton iterations, 2.44 an accepted point, with 238 points rejected. Device evaluation was 151 s of its 170 s of analysis, 89%, about 3 ms an iteration with six other runs on the machine. At the step limit every time point costs at least two iterations, so the quiet part of a clk period alone costs about 4,170 points and 25 CPU s, and the comparator, pre-charge and DAC events add about a third. The cost follows the step limit and the 488 MOS devices, and nothing in the tolerances.

## Attempts

| attempt | change | result | run |
|---|---|---|---|
| 1 | comparator, detector and pretimer load their self-timed nodes so that runs hold at a 0.8 ns step limit instead of 0.4 ns | about 37 CPU s a period; adc_dc 813 to 838 s, adc_sine 1652 s, CI 2334 s | clean-clone CI run on commit 75ea4a2 |
| 2 | step limit 1.0 ns on the same circuit | typ samples 1 and 3 stopped with 'timestep too small' at 28.94 us and 39.02 us, early in calibration conversions; the other five adc_dc runs gave the same codes and figures as at 0.8 ns (conversion time 1049, 1344 and 845 ns); itl4 raised to 50 stopped the two runs at the same times | signoff sim of adc_dc (three corners, four typ samples) and adc_sine at typ, eight runs at once, scratch clone of commit f3ce5bc |
| 3 | `set xtrtol=7` at the 0.8 ns step limit, so that the step control sees ngspice's default trtol instead of the 1 that XSPICE forces | typ sample 2 stopped at 19.04 us; the other runs advanced 43.8 us in 9 minutes, 4.9 us a minute against about 4.6 for the adc_dc runs of CI, because nearly every step already sits at the limit | as attempt 2 |

Neither change was kept. A longer step needs slower self-timed edges, and the comparator latch is already at a time constant of about 1 ns, with slow_cold conversion_time at 1344 ns against 1400. The cost of CI was cut elsewhere: precharge_step and precharge_ripple now start from the settled operating point at their supply instead of waiting 20 us after a 1 ns ramp. In the clean-clone CI run on commit 97b6d10 adc_sine started 4.4 minutes into CI instead of 11.6 in the run on f3ce5bc. It then ran for 1962 s against 1716 s, and the adc_dc runs took 991 to 1047 s against 888 to 956 s, so CI took 2229 s against 2425 s. Between the two runs the IchL mirror went from 28 to 26 fingers, which lengthens phase two, and the machine's load differs, and the runs do not tell the two apart.
