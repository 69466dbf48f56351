# Crossing runs

The locked corners pair the slow process with the low supply and cold, and the fast process with the high supply and heat. The ranges also allow the other pairings, so each block's shortest bench was run once at four more corners, outside CI, with `make crossings` (the crossing corners of benches/blocks.toml, `signoff sim` on the schematic, no mismatch).

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| ss_high_cold | ss | 1.32 V | 0 C | wcs |
| ff_low_hot | ff | 1.08 V | 70 C | bcs |
| ss_fast_passives | ss | 1.08 V | 0 C | bcs |
| ff_slow_passives | ff | 1.32 V | 70 C | wcs |

## Results

| block | bench | figure | ss_high_cold | ff_low_hot | ss_fast_passives | ff_slow_passives | budget or limit |
|---|---|---|---|---|---|---|---|
| bias | startup | t_settle_us | 9.47 | 7.41 | 10.0 | 7.03 | at most 20 (startup row) |
| bias | startup | t_settle_fine_us | 14.6 | 14.2 | 14.9 | 14.9 | |
| bias | startup | ichs_na | 270 | 426 | 330 | 347 | |
| bias | bias_loop | peak_db | -9.44 | -9.44 | -9.30 | -9.59 | at most -3 (bias_stability row) |
| comparator | comparator_block | trim range, mV | -5.43 to +5.03 | -7.08 to +6.55 | -4.75 to +4.47 | -7.54 to +6.94 | about 5.4 mV of 3 sigma offset |
| comparator | comparator_block | trim_step_mv | 0.165 | 0.215 | 0.146 | 0.228 | |
| comparator | comparator_block | t_decide_ns | 12.2 | 10.5 | 13.7 | 10.0 | |
| comparator | comparator_block | t_cycle_ns | 101 | 113 | 125 | 95 | |
| comparator | comparator_block | eleventh ready, ns | 1055 | 1177 | 1298 | 990 | within the 1450 ns enable |
| comparator | comparator_block | supply_ua | 3.10 | 2.95 | 2.17 | 4.27 | |
| comparator | comparator_block | kick_nonlinear_lsb | 0.024 | 0.049 | 0.007 | 0.081 | |
| detector, pretimer | precharge_block | t_done_ns | 538 | 915 | 913 | 537 | at most 1500 (precharge_time row) |
| detector, pretimer | precharge_block | ratio_tc | 0.907 | 0.756 | 0.767 | 0.900 | |
| detector, pretimer | precharge_block | td_ns | 36.3 | 31.0 | 46.5 | 25.6 | |
| pre-charge core | precharge_step | ratio_tc, phase one over vref | 0.824 | 0.849 | 0.884 | 0.848 | 0.65 to 0.92 |
| pre-charge core | precharge_step | t_done_ns | 1118 | 580 | 691 | 839 | at most 1500 (precharge_time row, there at 1.08 V) |
| pre-charge core | precharge_step | dq_lsb | 0.053 | 0.294 | 2.574 | 0.029 | at most 0.4 (charge_variation row) |
| sampler | sampled_droop | droop_lsb | 0.006 | 1.37 | 0.005 | 1.17 | 0.1 LSB |
| dac | dac_steps | bit_error_lsb | 0.148 | 0.355 | 0.327 | 0.153 | |
| dac | dac_steps | span | 1.084 | 1.081 | 1.081 | 1.074 | 1.01 to 1.12 |
| dac | dac_steps | supply_lsb | -0.187 | 0.141 | -0.003 | 0.090 | |

## What the runs show

The bias starts and its loop stays stable at every crossing. The DAC's steps stay within 0.36 LSB of binary and its span within its range (dac_steps with gear, reltol 1e-4 and chgtol 1e-16 set in the deck, since 1 LSB is 0.45 mV on the sampled nodes). The comparator decides and cycles within its enable at every crossing, and its kept kickback stays under 0.1 LSB away from a straight line.

precharge_block takes its currents from bench sources picked by the supply (the slow ones below 1.1 V, the fast ones above 1.3 V) and not from the bias, so its t_done_ns and ratio_tc at a crossing stand for the detector and pretimer with the other corner's currents. precharge_step runs the whole pre-charge core with its real bias and gives phase one between 0.824 and 0.884 of vref at every crossing.

The precharge_block, comparator_block and sampled_droop runs have no bias in them and were made with the IchL mirror at 28 fingers. startup, bias_loop, precharge_step and dac_steps were run with it at 26 fingers, as now.

Three findings stand in signoff/pending rather than here.
- charge_variation misses at ss_fast_passives with 2.574 LSB charge, as at slow_cold (charge_variation).
- The comparator's trim reaches only -4.75 to +4.47 mV at ss_fast_passives, as at slow_cold (comparator_trim_range).
- The sampled nodes droop by 1.37 and 1.17 LSB at the two fast crossings, as by 1.41 at fast_hot, through the empty-side connect switches of the waiting DAC bits (sampled_node_droop).
