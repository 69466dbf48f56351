# Block runs of the real-number model

The model takes its parameters from block runs that `benches/model_blocks.py` makes at the corner or mismatch sample that signoff gives the model bench. The script simulates the decks in benches/model_blocks/ on the header and netlist that signoff hands a command bench, so the bias and detector run extracted as in the converter's sign-off and every device and cap_cmim carries the sample's mismatch. It writes parameters.txt and transistor_charge.txt into the run folder, prints every parameter as a figure with the CPU seconds of each deck, and exits non-zero when a simulation fails, a measure fails or a figure is missing or garbled. `make model_blocks CORNER=typ` runs it alone through benches/model_blocks.toml.

Every deck runs the circuits of circuits/ from a flat supply of the corner's vdd through the rectifier's 10 ohm source resistance. Bench sources drive only the converter's own inputs and the logic's outputs, with 1 ns edges, and inputs pass through 1 kohm. A receiver that a deck leaves out is stood in for by its own input diode. Figures that the script computes from are printed with `print` at 12 digits, because `echo` rounds to 6.

## Parameters

| parameter | deck | measurement |
|---|---|---|
| ichl_table, ichs_table | bias | .dc of the supply with the output into a node held at vref, one leg enabled at a time |
| trip_table | trip | detector enabled, a bench servo drives the bus until cross sits at half the supply, so each operating point is the trip (within 0.2 uV of a fine sweep at typ) |
| tc_table | release | the core's own pre-charge at each supply, precharge rising to pre_l falling |
| release_table | release | the charge that the bus holds 2.4 us after IchS stops, as precharge_step counts it, less bus_cap times vref plus the trip and less the core's own overshoot (below) |
| bus_cap | release | 1 uA into the held bus for 100 ns at the corner's supply, as precharge_step weighs it |
| td_table | detector | bias, detector and pretimer, the bus a bench capacitor ramped by a bench current at IchS over bus_cap, from the crossing of vref plus the trip to pre_s falling |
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

## Release

While IchS runs, the bus node leads the plates behind their bus switches, and as the detector switches it kicks the bus node through its input pair, by about 3 mV at slow_cold. The bus node's voltage as IchS stops is therefore not the bus's charge. A release read from that voltage left the model's sum 0.57 LSB charge from the transistors at slow_cold, and the integral of IchS through a 0 V meter scattered by 0.2 fC from one supply to the next. release_table is instead what the held bus carries beyond bus_cap times vref plus the trip and beyond the core's own overshoot, which is bus_cap times the bus's slope over the 50 ns before the crossing (IchS, as the plates' lag holds steady) times the time from the crossing to IchS off. It holds the switch-off kicks, the droop and the charge by which the plates lag the bus node at the trip. The model's sum of the trip, IchS times td and the release then equals the transistors' held charge as far as the bias deck's IchS and the detector deck's td reproduce the core's overshoot, which the script prints beside it (core_overshoot, block_overshoot).

The DAC stands in the release deck as in the converter. A lumped capacitor of the same value in its place gave a switch-off kick 1.7 mV smaller at typ.

## DAC steps

A bit's connection shares the held difference with its plates, so the step that xp - xn takes depends on the residue that it meets and shrinks as more bits connect. The model adds steps to the held difference, so step_table holds each bit's step referred to that difference. The dac deck converts zero input and -20 mV with the same bits (bit 8 up, every later bit down, which walks the residue from 256 LSB towards zero as a conversion at zero input does). The two conversions give the attenuation after each connection, which the model's comparator applies to the held difference, and the referred step of a bit is the change, across its connection, of the difference divided by the attenuation. A third conversion at zero input with the supply 25 mV higher from before bit 8 gives step_supply_table. Each step is scaled back to the bus voltage at bit 8's connection at held_droop_rate, which the model applies itself. The bus kicks of the bits that leave before a bit stay in its step.

Bits 8 to 4 connect 150 ns apart and bits 3 to the half bit 250 ns apart, each read 2 ns before the next connection. At slow_cold bits 3 and 1 moved by 0.03 to 0.05 LSB between 150 and 250 ns, bits 8 to 4 by under 0.01 LSB. The deck runs with gear, reltol 1e-4 and chgtol 1e-16 at a 2 ns step limit. Without chgtol, or with trap, the residue after the half bit moved by 17 and 44 uV, and reltol 1e-5 with chgtol 1e-17 moved it by 2 uV. An input of -0.25 V in place of -20 mV kept the residue near -256 LSB, where at slow_cold the small bits' charged plates could not reach the high side.

The bus is left at vref by the operating point, so the stacked connect switches start at their leakage balance. After a real pre-charge the midpoints of bit 8's stacks sat 8.6 mV lower, and the residue after the half bit in the same conversion rose by 0.09 LSB. A conversion's steps therefore depend on what the switches saw before it, by about 0.1 LSB on the carry into bit 8. dac_steps, which converts after earlier conversions, gives carries into bits 8, 7 and 5 of -0.010, -0.033 and -0.027 LSB at typ against +0.074, +0.018 and -0.087 LSB from this deck, with the other carries within 0.04 LSB and every bit step within 0.04 LSB of it. Its span of 1.085 against 1.065 comes from the comparator's input capacitance, which dac_steps leaves out (1.081 without it).

At fast_hot the held nodes drift between connections by leakage that does not follow the difference, so the steps read 250 ns apart carry that drift: bits 1, 0 and the half bit read 0.06, 0.09 and 0.10 LSB heavy and the carries -0.14 to -0.34 LSB. Taking out the drift of the last 50 ns before each connection was tried and dropped, because at slow_cold it read bit 4's settling as drift (0.2 LSB).

## Accuracy and cost

The pre-charge runs use reltol 1e-4 and vntol 1e-7 as precharge_step does, with chgtol 1e-16, trtol 40 and a 2 ns step limit. At typ and slow_cold the held bus of the charge deck lies within 5 uV of runs at trtol 7 and of precharge_step's at its 0.5 ns limit, and its change over the five supplies within 3 uV. At a 2 ns limit a pre-charge stopped now and then with a time step too small on xbias.pbias as IchL turned on (five times in some 200 pre-charges, four of them in the release deck at fast_hot), so a run that stops is run again at 0.5 ns, and the script accepts exactly one stop for each retry that a deck prints.

The comparator's simulated decision goes either way within about 60 uV of its threshold at every step limit and tolerance tried, so the offset is known to that and the trim step is taken over the whole trim range.

A set of block runs takes 460, 482 and 476 CPU s at typ, slow_cold and fast_hot (`signoff sim` of benches/model_blocks.toml), and a mismatch sample at typ 470 to 515 s. The release deck's nine pre-charges take about 190 s and the charge deck's five about 105 s, each pre-charge some 20 s of its own before the 2.4 us hold, the dac deck 74 s, the detector deck 30 s, the comparator decks 55 s and the rest 25 s.
