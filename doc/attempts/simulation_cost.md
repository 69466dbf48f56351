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
| 4 | step limit 1.6 ns, then 1.2 ns, with the pretimer's blanking loop and the comparator's output latch loaded | at 1.2 ns all eight runs went through with codes within 1 LSB of those at 0.8 ns, but no run was faster than in CI, as the step limit no longer sets most of the cost (see Attempt 4) | signoff sim of adc_dc (three corners, four typ samples) and adc_sine at typ on commit ceac9bc, on a machine shared with other work |

The changes of attempts 2, 3 and 4 were not kept. A longer step needs slower self-timed edges, and the comparator latch is already at a time constant of about 1 ns, with slow_cold conversion_time at 1344 ns against 1400. The cost of CI was cut elsewhere: precharge_step and precharge_ripple now start from the settled operating point at their supply instead of waiting 20 us after a 1 ns ramp. In the clean-clone CI run on commit 97b6d10 adc_sine started 4.4 minutes into CI instead of 11.6 in the run on f3ce5bc. It then ran for 1962 s against 1716 s, and the adc_dc runs took 991 to 1047 s against 888 to 956 s, so CI took 2229 s against 2425 s. Between the two runs the IchL mirror went from 28 to 26 fingers, which lengthens phase two, and the machine's load differs, and the runs do not tell the two apart.

## Attempt 4

The aim was a step limit of 1.6 ns, or failing that 1.2 ns, reached by mending the self-timed nodes where runs stopped. reltol and chgtol stayed at ngspice's defaults, with KLU and the trtol of 1 that XSPICE forces.

### Stops and mends

| step limit | run | stop | cause | mend |
|---|---|---|---|---|
| 1.6 ns | adc_dc at typ and typ samples 1 to 3 | 57.26, 27.26, 67.27 and 37.26 us | pretimer blanking ramp trips its starved inverter and the keeper closes a loop inside one step | about 20 fF on blank_b and blank_ok (see the note on the pretimer blanking keeper) |
| 1.6 ns | adc_dc typ sample 1 | 56.03 us | comparator latch resolves inside one step | about 110 fF on each latch node took typ and slow_cold through, but not fast_hot (39.12 us), and moved the figures, not kept |
| 1.2 ns | adc_dc at fast_hot | 39.11 us | comparator latch, valid and output latch resolve inside one step | about 38 fF on dec and dec_b, 20 fF on valid and 46 fF on ready_b (see the note on comparator latches at step limits above 0.8 ns) |

### Runs at 1.2 ns

The eight runs are signoff sim of adc_dc (three corners and the four typ samples) and adc_sine at typ on commit ceac9bc. Three ran together from 11:52 and five more from 12:15, beside other work on the machine. The 0.8 ns figures are those of the clean-clone CI run on d1364fe.

| bench | corner or sample | analysis time at 1.2 ns | at 0.8 ns | max_error_lsb | conv_time_ns | sndr_db |
|---|---|---|---|---|---|---|
| adc_dc | typ | 1086 s | 1062 s | 1.024 (0.024) | 948 (907) | |
| adc_dc | slow_cold | 1122 s | 1066 s | 1.976 (1.976) | 1245 (1180) | |
| adc_dc | fast_hot | 1069 s | 1037 s | 1.024 (2) | 764 (734) | |
| adc_dc | typ sample 1 | 1109 s | 1062 s | 1 (0.024) | 988 (878) | |
| adc_dc | typ sample 2 | 1103 s | 1083 s | 1 (1) | 974 (857) | |
| adc_dc | typ sample 3 | 1132 s | 1024 s | 1 (1) | 1034 (861) | |
| adc_dc | typ sample 4 | 1065 s | 1084 s | 1.976 (1) | 882 (945) | |
| adc_sine | typ | 2268 s | 2036 s | | | 59.25 (57.90) |

Figures in brackets are those at 0.8 ns. Every run went through, and none printed a time reversal. Every code of the eight DC levels is within 1 LSB of the code at 0.8 ns, and 7 of the 32 adc_sine codes differ by 1. The raw codes of the calibration conversions differ more in the typ samples, by up to 39 raw steps in sample 3, whose gain word came out at 34682 against 35544. The longest conversion of typ samples 1 to 3 is also 110 to 173 ns longer than at 0.8 ns, and in sample 3 every conversion is about 170 ns longer, against 41 ns at typ, 65 ns at slow_cold and 30 ns at fast_hot, while that of sample 4 is 63 ns shorter. The cause was not found.

### What it showed

No run at 1.2 ns was faster than its CI run at 0.8 ns. The machine's load differs between the two sets, so the times do not show a loss either, but they show no saving. Two copies of the adc_dc deck at typ on the kept circuit, one at 0.8 ns and one at 1.2 ns, started together and stopped after 17.6 minutes, had both passed about 49.6 us by the last time stamps that they printed, which again shows no clear saving. Scratch runs of the adc_dc deck at typ over its first 30 us, with the blanking mend, took 117,172 Newton iterations over 41,700 accepted points at 0.8 ns and 82,313 over 23,709 at 1.6 ns, 30% fewer iterations for 43% fewer points. A whole adc_dc run at 1.6 ns took 250,244 iterations over 65,684 points with 9,964 points rejected, against about 109,000 points at 0.8 ns in CI. In a period of level conversions at 1.6 ns, 1,425 of its 3,301 points fell in the events, each decision taking about 100 points of 5 to 100 ps over about 25 ns, and those do not shrink with the limit. A longer limit also rejects more steps. The cost is now set by the decisions and pre-charge events as much as by the quiet time between them, so a longer step limit alone will not reach the budget.

The loads on blank_b, blank_ok, valid, dec, dec_b and ready_b are what the runs at 1.2 ns need, and the runs at 0.8 ns do not. They lengthen the conversions and bought no time, so the design and the converter benches stay as they were, with the 0.8 ns limit. precharge_block, precharge_step, comparator_block, the model's block runs and power were not run on them.

With four attempts recorded, the row stands as out of reach for the present circuit: the cost follows the number of MOS devices and the decision events, and neither a longer step limit nor looser tolerances takes it down. The cost of CI was cut elsewhere in the same session, by cheaper model block runs and by the start-up fault running in the bias's own configuration, so that the planted DAC fault runs its three corners at once.
