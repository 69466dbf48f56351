Detector noise above its budget

detector_noise at typ gave 110 uV rms referred to vcap (output noise at the second stage integrated from 1 kHz to 10 GHz and divided by its low-frequency gain of 7200), against 50 uV, and 102 uV from 100 kHz, so the noise is white and not flicker. The first stage has a gain of 181 into about 10 fF, and for a single-pole first stage the input noise power goes as kT over gain times capacitance, which is about four times too small here. The fix still to be made is a higher first-stage gain or more capacitance on out1, traded against td, which has margin at every corner.
