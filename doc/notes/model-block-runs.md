# Block runs of the real-number model

The model takes its parameters from block runs that `benches/model_blocks.py` makes at the corner or mismatch sample that signoff gives the model bench. The script simulates the decks in benches/model_blocks/ on the header and netlist that signoff hands a command bench, so the bias and detector run extracted as in the converter's sign-off and every device and cap_cmim carries the sample's mismatch. It writes parameters.txt and transistor_charge.txt into the run folder, prints every parameter as a figure and exits non-zero when a simulation fails, a measure fails or a figure is missing or garbled. `make model_blocks CORNER=typ` runs it alone through benches/model_blocks.toml.

Every deck runs the circuits of circuits/ from a flat supply of the corner's vdd through the rectifier's 10 ohm source resistance. Bench sources drive only the converter's own inputs and the logic's outputs, with 1 ns edges, and inputs pass through 1 kohm. A receiver that a deck leaves out is stood in for by its own input diode.

## Parameters

| parameter | deck | measurement |
|---|---|---|
| ichl_table, ichs_table | bias | .dc of the supply with the output into a node held at vref, one leg enabled at a time |
| trip_table | trip | detector enabled, a bench servo drives the bus until cross sits at half the supply, so each operating point is the trip |
| tc_table | release | the core's own pre-charge at each supply, precharge rising to pre_l falling |
| release_table | release | bus_cap times the bus change from pre_s falling to 2.4 us later, every bit on the bus |
| bus_cap | release | 1 uA into the held bus for 100 ns at the corner's supply, as precharge_step weighs it |
| td_table | detector | bias, detector and pretimer, the bus a bench capacitor ramped by a bench current at IchS over bus_cap, from the crossing of vref plus the trip to pre_s falling |
| dac_bus_v, step_table, step_supply_table | dac | three conversions with the same bits, described below |
| input_gain, sample_cap, sampled_droop_rate, held_droop_rate | dac | the held difference at two inputs, 55 fC across the held nodes, and the held difference and bus over 200 ns before bit 8 |
| offset, trim_step | comparator_threshold | bisection of the first decision at trim codes 32, 0 and 63, on the difference held by the sampler as the first evaluation starts |
| decision_time, cycle_long, cycle_short | comparator | enable to the first ready, and the second to the third ready with each delay, 0.25 mV about the threshold |
| kick_gain | comparator | the difference that the first evaluation leaves on the held nodes until the second, at plus and minus 0.4 V |
| noise | comparator_noise | .noise of the evaluation integrated to half over the integration time, an estimate because ngspice has no periodic noise analysis |
| ron_table | sampler | 5 uA drawn from xp through the tracking gate after each hold, at nine inputs |

transistor_charge.txt comes from the charge deck, a run of its own: the core, DAC and sampler pre-charged once at vdd and at 12.5 and 25 mV either side of it, counted as precharge_step counts it. No block run shares a simulation with it.

## DAC steps

A bit's connection shares the held difference with its plates, so the step that xp - xn takes depends on the residue that it meets and shrinks as more bits connect. The model adds steps to the held difference, so step_table holds each bit's step referred to that difference. The dac deck converts zero input and -20 mV with the same bits (bit 8 up, every later bit down, which walks the residue from 256 LSB towards zero as a conversion at zero input does). The two conversions give the attenuation after each connection, and the referred step of a bit is the change, across its connection, of the difference divided by the attenuation. A third conversion at zero input with the supply 25 mV higher from before bit 8 gives step_supply_table. Each step is scaled back to the bus voltage at bit 8's connection at the full bus's droop rate, which the model applies itself. The bus kicks of the bits that leave before a bit stay in its step.

The bits connect 150 ns apart, the deck runs with gear, reltol 1e-4 and chgtol 1e-16 at a 2 ns step limit (the residue after the half bit moved by 17 uV without chgtol and by 44 uV with trap), and the 10 bits are read just before the next connection.

## Accuracy and cost

The pre-charge runs use reltol 1e-4 and vntol 1e-7 as precharge_step does, with chgtol 1e-16 and a 2 ns step limit. At typ the held bus of the charge deck lies within 4 uV of precharge_step's at its 0.5 ns limit, and the change over the five supplies within 3 uV. The comparator's simulated decision goes either way within about 60 uV of its threshold, so the offset is known to that and the trim step is taken over the whole trim range.
