# Held charge moving with 13.56 MHz ripple

precharge_ripple_charge read the held bus at the end of six sampling periods, each at another phase of 50 mVpp 13.56 MHz ripple, and found it spread by 2.69, 2.24 and 4.08 LSB charge at typ, slow_cold and fast_hot, against 1. adc_dc's gain after calibration reached -2.58 LSB at slow_cold and +2.64 LSB at fast_hot, because each level converts at another ripple phase (clean-clone CI run on commit a2bebfd). A DC step of 50 mV moved the same charge by under 0.15 LSB charge, so the fault was in how fast two nodes follow the supply.

## Detector bias

Split-supply runs at typ, outside the repository, pre-charged once at each of five ripple phases with one block at a time on a quiet copy of the supply. The held bus spread by 1.55 mV with every block on the ripple and by 0.53 mV with the detector alone on the quiet supply. An ideal 500 fF from idet to vdd gave the same 0.53 mV with the detector back on the ripple. The diode that sets idet is near 200 kohm, so idet lagged the ripple, and the tail current at the trip, with it the detector's delay and the charge that IchS adds in that delay, depended on the ripple's phase.

The detector now has 1 pF of cap_cmim from idet to vdd, drawn over its vdd rail. Its top plate is on vdd. With the top plate on idet, where the kit model puts its series resistor, the operating point of precharge_ripple_charge at slow_cold failed at two of three plate sizes, and with the top plate on vdd it converged at all three.

## Bus switch channels

With the filter alone, precharge_ripple_charge still gave 1.07 LSB charge at typ and 1.09 at fast_hot (bench deck with the filter added as a netlist line, outside the repository). Runs of the same deck that read the bus when IchS switched off put that charge within 0.25 mV at fast_hot, while the reads at the end of sampling spread by 0.73 mV. The difference followed 0.86% of the supply's change between the two reads, the share that a 25 mV supply step after the trip had moved the bus. Each charged plate reaches the bus through an NMOS whose gate is at vdd, and the bus switches' channels and overlaps come to about 14 fF by the kit's oxide capacitance, an estimate against the bus's 1.5 to 1.7 pF.

The DAC's drivers now pull the bus gates up from a rail fed from vdd through rppd, with 1 pF of cap_cmim to vss. The dac_rail block bench gives 206 kohm and 1.02 pF at typ, a time constant of 210 ns (171 to 252 ns over the corners), so the rail follows the supply's mean and the 134.2 kHz ripple and carries 5 to 7% of the 13.56 MHz ripple. The resistor was drawn up as about 100 kohm, and the model's constant was 100 ns until the bench measured it. It only supplies the gates' charge when they rise at the start of sampling. The same deck with an ideal 100 kohm and 1 pF gave 0.52 and 0.54 LSB charge at typ and fast_hot.

## Results

The clean-clone CI run on commit b01d1c7 gives 0.56, 0.59 and 0.65 LSB charge at typ, slow_cold and fast_hot for ripple_charge, and gain errors after calibration of +0.19, -1.28 and +1.48 LSB, and -0.28 to +0.33 LSB over the four mismatch samples at typ, for dc_gain_error. The crossings of supply and temperature are in Crossing runs, section Converter gain at the crossings.

Two runs stopped on commit 84c69e4, and both were mended in the benches. adc_dc at fast_hot stopped with 'timestep too small' at the falling clk edge at 48.8 us, and it now runs at a 0.6 ns step limit. The model's release deck found no operating point at vdd - 50 mV at slow_cold, with NaN on the bias's nodes, although it converged with an ideal resistor in place of the rail's rppd. The release and charge decks now give every node 1e12 ohm to ground.

The real-number model takes the DAC's supply term through the same rail, as a first-order filter of 210 ns on the supply, since its block run measures that term with the supply stepped 440 ns before bit 8. With the 100 ns constant of commit b01d1c7 its SNDR drop from 0 to 200 mVpp of 13.56 MHz ripple fell from 8.98 to 0.30 dB at typ, and with 210 ns it is 0.03, 2.99 and 0.09 dB at typ, slow_cold and fast_hot (clean-clone CI run on commit 0550304).
