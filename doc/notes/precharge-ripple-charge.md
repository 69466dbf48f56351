# Held charge moving with 13.56 MHz ripple

precharge_ripple_charge read the held bus at the end of six sampling periods, each at another phase of 50 mVpp 13.56 MHz ripple, and found it spread by 2.69, 2.24 and 4.08 LSB charge at typ, slow_cold and fast_hot, against 1. adc_dc's gain after calibration reached -2.58 LSB at slow_cold and +2.64 LSB at fast_hot, because each level converts at another ripple phase (clean-clone CI run on commit a2bebfd). A DC step of 50 mV moved the same charge by under 0.15 LSB charge, so the fault was in how fast two nodes follow the supply.

## Detector bias

Split-supply runs at typ, outside the repository, pre-charged once at each of five ripple phases with one block at a time on a quiet copy of the supply. The held bus spread by 1.55 mV with every block on the ripple and by 0.53 mV with the detector alone on the quiet supply. An ideal 500 fF from idet to vdd gave the same 0.53 mV with the detector back on the ripple. The diode that sets idet is near 200 kohm, so idet lagged the ripple, and the tail current at the trip, with it the detector's delay and the charge that IchS adds in that delay, depended on the ripple's phase.

The detector now has 1 pF of cap_cmim from idet to vdd, drawn over its vdd rail. Its top plate is on vdd. With the top plate on idet, where the kit model puts its series resistor, the operating point of precharge_ripple_charge at slow_cold failed at two of three plate sizes, and with the top plate on vdd it converged at all three.

## Bus switch channels

With the filter alone, precharge_ripple_charge still gave 1.07 LSB charge at typ and 1.09 at fast_hot (bench deck with the filter added as a netlist line, outside the repository). Runs of the same deck that read the bus when IchS switched off put that charge within 0.25 mV at fast_hot, while the reads at the end of sampling spread by 0.73 mV. The difference followed 0.86% of the supply's change between the two reads, the share that a 25 mV supply step after the trip had moved the bus. Each charged plate reaches the bus through an NMOS whose gate is at vdd, and the bus switches' channels and overlaps are about 14 fF against the bus's 1.5 to 1.7 pF.

The DAC's drivers now pull the bus gates up from a rail fed from vdd through about 100 kohm of rppd, with 1 pF of cap_cmim to vss. The rail follows the supply's mean and the 134.2 kHz ripple and carries about a ninth of the 13.56 MHz ripple. It only supplies the gates' charge when they rise at the start of sampling. The same deck with an ideal 100 kohm and 1 pF gave 0.52 and 0.54 LSB charge at typ and fast_hot.

## Results

signoff sim of precharge_ripple_charge on signoff/slosar.toml gives 0.56, 0.59 and 0.63 LSB charge at typ, slow_cold and fast_hot. The typ and fast_hot runs had the detector's filter with its top plate on idet, the slow_cold run the drawn circuit as committed. The converter's figures after the mend are those of the README.

The real-number model takes the DAC's supply term through the same rail, as a first-order filter of 100 ns on the supply, since its block run measures that term with the supply stepped 440 ns before bit 8.
