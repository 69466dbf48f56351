# Block runs of the real-number model

The model takes its parameters from block runs that `benches/model_blocks.py` makes at the corner or mismatch sample that signoff gives the model bench. The script simulates the decks in benches/model_blocks/ on the header and netlist that signoff hands a command bench, so the bias and detector run extracted as in the converter's sign-off and every device and cap_cmim carries the sample's mismatch. It writes parameters.txt and transistor_charge.txt into the run folder, prints every parameter as a figure with the CPU seconds of each deck, and exits non-zero when a simulation fails, a measure fails or a figure is missing or garbled. `make model_blocks CORNER=typ` runs it alone through benches/model_blocks.toml.

Every deck runs the circuits of circuits/ from a flat supply of the corner's vdd through the rectifier's 10 ohm source resistance. Bench sources drive only the converter's own inputs and the logic's outputs, with 1 ns edges, and inputs pass through 1 kohm. A receiver that a deck leaves out is stood in for by its own input diode. Figures that the script computes from are printed with `print` at 12 digits, because `echo` rounds to 6.

## Parameters

| parameter | deck | measurement |
|---|---|---|
| ichl_table, ichs_table | bias | .dc of the supply with the output into a node held at vref, one leg enabled at a time |
| trip_table | trip | detector enabled, a bench servo drives the bus until cross sits at half the supply, so each operating point is the trip (within 0.2 uV of a fine sweep at typ) |
| tc_table | release | the core's own pre-charge at seven supplies (below), precharge rising to pre_l falling |
| release_table | release | the charge that the bus holds 2.4 us after IchS stops, as precharge_step counts it, less bus_cap times vref plus the trip and less the core's own overshoot (below) |
| bus_cap | release | 1 uA into the held bus for 100 ns at the corner's supply, as precharge_step weighs it |
| td_table | detector | bias, detector and pretimer at seven supplies, the bus a bench capacitor ramped by a bench current at IchS over bus_cap, from the crossing of vref plus the trip to pre_s falling |
| dac_bus_v, step_table, step_supply_table, attenuation_table | dac | three conversions with the same bits, described below |
| input_gain, sample_cap | dac | the held difference at two inputs, and 55 fC across the held nodes |
| sampled_droop_rate | droop | the held difference of a 0.49 V sample over 1 us with every bit waiting (a 140 ns window read a rate two thirds higher at fast_hot, because the droop slows) |
| held_droop_rate | release | the bus from 0.2 us to 2.4 us after IchS stops, at the corner's supply |
| offset, trim_step | comparator_threshold | bisection of the first decision at trim codes 32, 0 and 63, on the difference held by the sampler as the first evaluation starts |
| decision_time, cycle_long, cycle_short | comparator | enable to the first ready, and the second to the third ready with each delay, 0.25 mV about the threshold |
| kick_gain | comparator | the difference that the first evaluation leaves on the held nodes until the second, at plus and minus 0.4 V |
| noise | comparator_noise | .noise of the evaluation integrated to half over the integration time, an estimate because ngspice has no periodic noise analysis |
| ron_table | sampler | 5 uA drawn from xp through the tracking gate after each hold, at nine inputs |

transistor_charge.txt comes from the charge deck, a run of its own: the core, DAC and sampler pre-charged once at vdd and at 12.5 and 25 mV either side of it, counted as precharge_step counts it. No block run shares a simulation with it.

The release and detector decks run at seven of the nine points of vdd_table, all but vdd − 75 mV and vdd + 75 mV, and the script fills those two points of tc_table, release_table and td_table on the line between their neighbours, as the model interpolates between table points. The model run on the parameters of the clean-clone CI run on d1364fe, with those two points so filled, gave the same figures at typ, slow_cold and fast_hot except sndr_drop_db, which moved by under 0.02 dB. At slow_cold the release at vdd − 75 mV lies 0.25 fC off that line, where the low supply curves the table. Filling the points at vdd ± 50 mV as well moved sndr_drop_db at slow_cold by 0.13 dB, so those points are simulated.

## Release

While IchS runs, the bus node leads the plates behind their bus switches, and as the detector switches it kicks the bus node through its input pair, by about 3 mV at slow_cold. The bus node's voltage as IchS stops is therefore not the bus's charge. A release read from that voltage left the model's sum 0.57 LSB charge from the transistors at slow_cold, and the integral of IchS through a 0 V meter scattered by 0.2 fC from one supply to the next. release_table is instead what the held bus carries beyond bus_cap times vref plus the trip and beyond the core's own overshoot, which is bus_cap times the bus's slope over the 50 ns before the crossing (IchS, as the plates' lag holds steady) times the time from the crossing to IchS off. It holds the switch-off kicks, the droop and the charge by which the plates lag the bus node at the trip. The model's sum of the trip, IchS times td and the release then equals the transistors' held charge as far as the bias deck's IchS and the detector deck's td reproduce the core's overshoot, which the script prints beside it (core_overshoot, block_overshoot).

The DAC stands in the release deck as in the converter. A lumped capacitor of the same value in its place gave a switch-off kick 1.7 mV smaller at typ.

## DAC steps

A bit's connection shares the held difference with its plates, so the step that xp - xn takes depends on the residue that it meets and shrinks as more bits connect. The model adds steps to the held difference, so step_table holds each bit's step referred to that difference. The dac deck converts zero input and -20 mV with the same bits (bit 8 up, every later bit down, which walks the residue from 256 LSB towards zero as a conversion at zero input does). The two conversions give the attenuation after each connection, which the model's comparator applies to the held difference, and the referred step of a bit is the change, across its connection, of the difference divided by the attenuation. A third conversion at zero input with the supply 25 mV higher from before bit 8 gives step_supply_table. Each step is scaled back to the bus voltage at bit 8's connection at held_droop_rate, which the model applies itself. The bus kicks of the bits that leave before a bit stay in its step.

Bits 8 to 4 connect 150 ns apart and bits 3 to the half bit 250 ns apart, each read 2 ns before the next connection. At slow_cold bits 3 and 1 moved by 0.03 to 0.05 LSB between 150 and 250 ns, bits 8 to 4 by under 0.01 LSB. The deck runs with gear, reltol 1e-4 and chgtol 1e-16 at a 2 ns step limit. Without chgtol, or with trap, the residue after the half bit moved by 17 and 44 uV, and reltol 1e-5 with chgtol 1e-17 moved it by 2 uV. An input of -0.25 V in place of -20 mV kept the residue near -256 LSB, where at slow_cold the small bits' charged plates could not reach the high side.

The bus is left at vref by the operating point, so the stacked connect switches start at their leakage balance. After a real pre-charge the midpoints of bit 8's stacks sat 8.6 mV lower, and the residue after the half bit in the same conversion rose by 0.09 LSB. A conversion's steps therefore depend on what the switches saw before it, by about 0.1 LSB on the carry into bit 8. dac_steps, which converts after earlier conversions, gives carries into bits 8, 7 and 5 of -0.010, -0.033 and -0.027 LSB at typ against +0.074, +0.018 and -0.087 LSB from this deck, with the other carries within 0.04 LSB and every bit step within 0.04 LSB of it. Its span of 1.085 against 1.065 comes from the comparator's input capacitance, which dac_steps leaves out (1.081 without it).

At fast_hot the held nodes drift between connections by leakage that does not follow the difference, so the steps read 250 ns apart carry that drift: bits 1, 0 and the half bit read 0.06, 0.09 and 0.10 LSB heavy and the carries -0.14 to -0.34 LSB. Taking out the drift of the last 50 ns before each connection was tried and dropped, because at slow_cold it read bit 4's settling as drift (0.2 LSB).

## Accuracy

The pre-charge runs use reltol 1e-4 and vntol 1e-7 as precharge_step does, with chgtol 1e-16 and trtol 40. ngspice keeps one step limit for a whole run, and at the former 2 ns limit the 2.4 us hold took about half of each run's points. The release and charge decks therefore pace the step (benches/model_blocks/pace.inc). Eight idle capacitors, driven through 100 ohm by sines a sixteenth of a period apart, hold the truncation error step near 1.8 ns until pre_done rises, and the hold then steps at up to 20 ns. Without the resistors a paced capacitor rang under the trapezoidal rule as its sine switched on, and the step grew past the sine's period. With two or four phases the limit swung enough along a period to reject up to a third of the points. The charge and release decks step alike, which tests/test_model_blocks.py checks, so their held bus agrees within 0.1 uV at the three supplies that they share.

Against the 2 ns limit of the clean-clone CI run on d1364fe, pacing moved the held bus of the release deck by 0 to 6.3 uV at typ, −0.8 to 9.9 uV at slow_cold and −11.9 to 22.2 uV at fast_hot, and that of the charge deck by 0.3 to 3.9 uV, −0.8 to 1.7 uV and −10.9 to 10.8 uV. At typ and fast_hot nearly all of it is already in the bus 0.2 us after IchS stops, so it comes from the steps of the pre-charge, not of the hold. At slow_cold at vdd − 100 mV and vdd − 50 mV the bus now falls 11 uV less over the hold, as much as at the points above, where in the CI run it had fallen 12 uV more. A 0.5 ns limit in place of the 2 ns limit moved the held bus at typ by 8.8 uV, so the shifts are of the size of the pre-charge's own step error. At typ and slow_cold the held bus of the charge deck at the 2 ns limit lay within 5 uV of runs at trtol 7 and of precharge_step's at its 0.5 ns limit, and its change over the five supplies within 3 uV.

At a 2 ns limit a pre-charge stopped now and then with a time step too small on xbias.pbias as IchL turned on (five times in some 200 pre-charges, four of them in the release deck at fast_hot), so a run that stops is run again at 0.5 ns, and the script accepts exactly one stop for each retry that a deck prints. Paced, the pre-charge at vdd + 25 mV at fast_hot stopped in both decks and ran again, and a detector pass at typ stopped on vdd as IchL turned on and ran again.

The release, charge and detector decks set their supply and sources with alter between runs rather than alterparam, because alterparam needs a reset that reads the kit's models again, about 1 s a run with the core. Each tran still computes its own operating point, and the detector deck gave the same delays to six digits either way on the CI run's inputs at typ.

The comparator's simulated decision goes either way within about 60 uV of its threshold at every step limit and tolerance tried, so the offset is known to that and the trim step is taken over the whole trim range. The comparator_threshold deck keeps alterparam and its 0.1 ns limit. With alter its search at trim code 32 ended 93 uV from the CI run's, within that fuzz, and saved under 0.4 s a run. Pacing it at 0.1 ns until ready rose, with a 0.5 ns limit after, took longer than the plain limit.

The dac deck keeps its 2 ns limit. A 10 ns limit moved no reading at typ by more than 0.5 uV, but at fast_hot it moved bit steps by up to 7 uV and gain_error_lsb by 0.06 LSB, for a few seconds a run.

## Cost

CPU seconds of each deck, as the bench prints them (cpu_*_s). The CI columns are the clean-clone CI run on d1364fe. The runs of this version are `signoff sim signoff/slosar.toml model --corner C --samples 0 -j 1` into build/runs/fin_typ, fin_slow_cold and fin_fast_hot at d7e143b. They shared the 8 cores with five to eight other simulations, and in them the decks that did not change took 1.2 to 2 times their CI time, so their sums do not compare with CI's. Main's decks at 44e0338 ran beside fin_fast_hot, started with it (build/runs/base2_fast_hot, `signoff sim benches/model_blocks.toml model_blocks`). The last two columns are each changed deck at typ, main's and this version's run side by side on the CI run's inputs, which is the fair comparison.

| deck | CI typ | CI slow_cold | CI fast_hot | typ | slow_cold | fast_hot | main beside fast_hot | main, typ pair | this, typ pair |
|---|---|---|---|---|---|---|---|---|---|
| bias | 1 | 1 | 1 | 2 | 2 | 1 | 1 | | |
| trip | 2 | 1 | 1 | 3 | 2 | 1 | 2 | | |
| release | 179 | 203 | 207 | 107 | 122 | 173 | 304 | 212 | 98 |
| detector | 30 | 33 | 27 | 28 | 29 | 30 | 37 | 49 | 25 |
| dac | 74 | 67 | 70 | 93 | 96 | 109 | 130 | | |
| droop | 9 | 9 | 9 | 15 | 12 | 14 | 15 | | |
| comparator_threshold | 28 | 30 | 27 | 35 | 35 | 39 | 34 | | |
| comparator | 21 | 20 | 20 | 22 | 20 | 31 | 27 | 30 | 28 |
| comparator_noise | 5 | 5 | 4 | 6 | 6 | 9 | 5 | | |
| sampler | 4 | 4 | 4 | 5 | 5 | 8 | 8 | | |
| charge | 94 | 94 | 90 | 85 | 94 | 126 | 136 | 130 | 88 |
| all decks | 446 | 467 | 461 | 400 | 423 | 542 | 700 | | |

The pairs take the release deck to 0.46 of main's, the detector deck to 0.51, the charge deck to 0.68 and the comparator deck to 0.93. Scaled by those ratios, the CI run's block runs would take about 300 to 310 CPU s a corner, against 446 to 467 s. At fast_hot the pre-charge at vdd + 25 mV stopped in both core decks and ran again at 0.5 ns, which costs about three times a paced run, and main's release deck also had one retry there.

The aim of 3 CPU minutes a corner is not reached. The release deck's seven pre-charges and the charge deck's five cost about 12 s each before the hold, set by reltol 1e-4 and the 1.8 ns step through the trip, so the two decks take about 145 s. The dac deck's three conversions take about 70 s and the comparator threshold search about 28 s. Typ mismatch samples 1 and 2 (build/runs/fin_samples, `--corner typ --samples 2 -j 2`) took 420 and 401 s on shared cores, against 433 and 472 s in CI, the release deck 104 and 115 s against 172 and 208 s. Samples 3 and 4 were not run with this version.

## Figures after the change

The model bench's figures in the runs above and at typ mismatch samples 1 and 2, against the CI run on d1364fe.

| figure | typ, CI | typ | slow_cold, CI | slow_cold | fast_hot, CI | fast_hot |
|---|---|---|---|---|---|---|
| gain_error_lsb | 0.397 | 0.397 | 0.237 | 0.237 | 0.824 | 0.824 |
| gain_error_raw_lsb | 71.877 | 71.877 | 69.420 | 69.420 | 74.269 | 74.269 |
| sndr_db | 59.396 | 59.416 | 59.766 | 59.766 | 57.129 | 57.128 |
| sndr_drop_db | 7.987 | 7.987 | 2.235 | 1.853 | 10.295 | 10.287 |
| charge_error_lsb | 0.0051 | 0.0040 | 0.0183 | 0.0183 | 0.0108 | 0.0168 |

| figure | sample 1, CI | sample 1 | sample 2, CI | sample 2 |
|---|---|---|---|---|
| gain_error_lsb | 0.095 | 0.065 | 0.449 | 0.449 |
| sndr_db | 58.160 | 58.186 | 58.983 | 58.974 |
| sndr_drop_db | 8.625 | 8.623 | 8.394 | 8.325 |
| charge_error_lsb | 0.1832 | 0.1829 | 0.0035 | 0.0030 |
| dnl_lsb | 0.625 | 0.625 | 0.500 | 0.500 |

The dac, comparator, droop, sampler, bias and trip parameters are the CI run's to the printed digit. The parameters that moved are those of the core's pre-charge (tc_table, release_table, bus_cap, held_droop_rate) and td_table. At typ the figures stayed within 0.02 dB and 0.002 LSB charge. At slow_cold sndr_drop_db fell by 0.38 dB. In model runs on the CI run's parameters, raising release_table at vdd − 100 mV by 0.01 fC, about 6 uV on the held bus, moved sndr_drop_db by the same 0.38 dB, while lowering it by as much and filling the points at vdd ± 75 mV moved nothing. At slow_cold this figure therefore scatters by that much with the held bus's own step error. At fast_hot charge_error_lsb rose by 0.006 LSB charge, because the charge deck's held bus at vdd − 12.5 mV moved by −10.9 uV while the other four points moved by 7.0 to 10.8 uV, within the pre-charge's step error above. At sample 1 gain_error_lsb fell by 0.03 LSB. release_table there moved by up to 0.024 fC, about 14 uV on the held bus and 4e-5 of the held charge, which is 0.04 LSB at full scale, and the CI run's parameters with only release_table replaced gave 0.078 LSB. The typ run repeated to the last digit in build/runs/fin_samples.
