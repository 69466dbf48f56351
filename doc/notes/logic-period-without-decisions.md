# A period without decisions repeated an old code

The sequencer took a new conversion identifier at the first ready of each conversion, and the controller toggled its own identifier at each falling clk edge. A period whose pre-charge never ended made no decisions, so the two identifiers drifted one toggle apart. At the next falling edge they agreed again, the sequencer read its old step of 11, the comparator stayed off, and the rising edge registered the code of two periods before with late and timeout low. In calibration a starved CAL_NEG1 period stored CAL_POS1's raw code as a negative sum, which halved the measured span.

The controller now sets its identifier to the inverse of the sequencer's at every falling edge, so the step and raw code read zero from that edge until the first ready of the new conversion. A pre-charge that has not ended by the falling edge keeps the comparator off for the period, and the rising edge registers late and timeout with the code of that period. A calibration period that is late or times out is run again instead of stored. pre_done is now a flag in the pretimer that only an accepted crossing sets and that is cleared while precharge is high and pre_go still low, so a pre-charge that never starts is flagged as well.

The logic test starves the first period of the trim, the verify and each of the four calibration steps, checks that each is flagged and repeated, and compares the gain and offset words with those of the same calibration without starving and with the words computed from the accepted raw codes. The controller with the old identifier toggle, patched into a copy, fails that test with the code of the period before a late period and a gain word of 32768. adc_dc starves the ninth period's pre-charge with a 1 uA sink on the DAC bus and converts a level in the tenth that differs from both periods before it.
