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
| sampler | sampler_track | sndr_db, held samples | 78.39 | 69.19 | 77.14 | 77.79 | at least 67 (sampler budget) |
| sampler | sampler_track | hd3_dbc | -79.20 | -71.65 | -86.52 | -78.44 | |
| sampler | sampler_track | signal gate at 0.3, 0.55 and 0.8 V, ohm | 163, 175, 158 | 250, 241, 184 | 257, 287, 234 | 185, 184, 151 | |
| sampler | sampled_droop | droop_lsb | 0.006 | 1.37 | 0.005 | 1.17 | 0.1 LSB |
| comparator | comparator_block | trim range, mV | -5.43 to +5.03 | -7.08 to +6.55 | -4.75 to +4.47 | -7.54 to +6.94 | about 5.4 mV of 3 sigma offset |
| comparator | comparator_block | trim_step_mv | 0.165 | 0.215 | 0.146 | 0.229 | |
| comparator | comparator_block | t_decide_ns | 12.2 | 10.5 | 13.8 | 10.0 | |
| comparator | comparator_block | t_cycle_ns, long and short delay | 104, 78 | 115, 89 | 129, 99 | 96, 73 | |
| comparator | comparator_block | eleventh ready, ns | 1056 | 1175 | 1315 | 981 | within the 1450 ns enable |
| comparator | comparator_block | supply_ua | 3.25 | 3.07 | 2.26 | 4.45 | |
| comparator | comparator_block | kick_nonlinear_lsb | 0.005 | 0.008 | 0.002 | 0.015 | 0.1 LSB |
| detector, pretimer | precharge_block | t_done_ns | 538 | 915 | 913 | 537 | at most 1500 (precharge_time row) |
| detector, pretimer | precharge_block | ratio_tc | 0.907 | 0.756 | 0.767 | 0.900 | |
| detector, pretimer | precharge_block | td_ns | 36.3 | 31.0 | 46.5 | 25.6 | |
| pre-charge core | precharge_step | ratio_tc, phase one over vref | 0.770 | 0.809 | 0.792 | 0.795 | 0.65 to 0.92 |
| pre-charge core | precharge_step | t_done_ns | 1316 | 674 | 902 | 975 | at most 1500 (precharge_time row, there at 1.08 V) |
| pre-charge core | precharge_step | dq_lsb | 0.061 | 0.043 | 0.157 | 0.112 | at most 0.4 (charge_variation row) |
| pre-charge core | precharge_step | lag_mv, largest plate lag at the trip | 0.11 | 0.29 | 0.82 | 0.10 | |
| dac | dac_steps | worst bit or carry error, LSB | 0.092 | 0.196 | 0.239 | 0.171 | |
| dac | dac_steps | span | 1.085 | 1.084 | 1.089 | 1.075 | 1.01 to 1.12 |
| dac | dac_steps | supply_lsb | -0.079 | 0.198 | -0.016 | 0.173 | |
| dac | dac_steps | bus after the reset, mV below ground | 1.87 | 1.24 | 1.76 | 1.33 | |
| dac | dac_steps | slowest bit to a quarter LSB, ns | 5.3 | 5.0 | 82.8 (bit 2) | 2.6 | |

## What the runs show

The sampled_droop, comparator, pre-charge core and DAC rows come from runs of the circuit with the bootstrapped sampler, the wider bus switches, the 12.1 um Tc capacitor and the comparator's short delay, made with `signoff sim benches/blocks.toml BENCH --corner CORNER --samples 0`. The sampler_track rows ran the same way on the bootstrapped sampler before the DAC's bus switches were widened. The startup and bias_loop rows and the precharge_block rows are from the crossing runs before these changes, and precharge_block takes its currents from bench sources picked by the supply, so its figures stand for the detector and the earlier pretimer with the other corner's currents. None of the rows was run again after commit cb89640, which gave the bias a quarter copy of the IchL leg that charges the Tc capacitor, grew IchL from 26 to 40 fingers and the Tc capacitor to a 13.3 um square, so the bias, pretimer and pre-charge core rows are of the circuit before it.

The bias starts and its loop stays stable at every crossing. The sampler holds the -1 dBFS sine above 67 dB everywhere, lowest at ff_low_hot, where the PMOS and the boosted NMOS turn off on the same edge. The DAC's bits and carries stay within 0.24 LSB of binary and its span within its range (dac_steps with gear, reltol 1e-4 and chgtol 1e-16 set in the deck, since 1 LSB is 0.45 mV on the sampled nodes). Only ss_fast_passives settles as slowly as slow_cold, with bit 2 the last to reach a quarter LSB. The comparator decides and cycles within its enable at every crossing, and its kept kickback stays under 0.1 LSB away from a straight line. The whole pre-charge core meets charge_variation at every crossing and ends phase one between 0.770 and 0.809 of vref.

Two findings stand in signoff/pending rather than here.
- The comparator's trim reaches only -4.75 to +4.47 mV at ss_fast_passives, as at slow_cold (comparator_trim_range).
- The sampled nodes droop by 1.37 and 1.17 LSB at the two fast crossings, as by 1.41 at fast_hot, through the empty-side connect stacks of the waiting DAC bits (sampled_node_droop).

## Converter gain at the crossings

`make converter_crossings` runs adc_dc, the whole converter with the extracted bias and detector, its own trim and calibration and 50 mVpp 13.56 MHz ripple, at each crossing of supply and temperature against each process (benches/converter_crossings.toml, no mismatch). The figures come from that command on commit b01d1c7, at adc_dc's 0.6 ns step limit.

| corner | process | supply | temperature | passives | gain error after calibration | worst DC level error | conversion time |
|---|---|---|---|---|---|---|---|
| ss_high_cold | ss | 1.32 V | 0 C | wcs | -1.61 LSB | 1.98 LSB | 1230 ns |
| ss_low_hot | ss | 1.08 V | 70 C | wcs | -0.63 LSB | 1 LSB | 1045 ns |
| ss_high_hot | ss | 1.32 V | 70 C | wcs | -1.08 LSB | 1 LSB | 1080 ns |
| ff_low_hot | ff | 1.08 V | 70 C | bcs | -0.12 LSB | 1 LSB | 680 ns |
| ff_high_cold | ff | 1.32 V | 0 C | bcs | -1.21 LSB | 1 LSB | 817 ns |
| ff_low_cold | ff | 1.08 V | 0 C | bcs | -0.35 LSB | 1 LSB | 736 ns |

Every crossing meets the dc_gain_error limit of 2 LSB, the dc_levels limit of 3 LSB and the conversion_time limit of 1400 ns. At the earlier 0.8 ns step limit on commit 84c69e4 the run at ff_high_cold stopped with 'timestep too small' at 10.6 us, as it stopped at 17.3 us on commit b716e26, before the mend of the held charge, and the other five gave -1.98 to +0.31 LSB. A copy of the ff_high_cold deck run with gear instead gave +0.16 LSB, so the gain error moves by more than 1 LSB with the integration alone, which is a large part of the 2 LSB limit.
