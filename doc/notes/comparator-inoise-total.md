# Comparator noise total from ngspice is wrong

With the operating point fixed, comparator_noise at typ printed 8.6 mV rms from inoise_total, while the input-referred density was 5.5 nV per root hertz from 10 MHz up and 168 nV at 1 kHz, which integrates to about 75 uV over the same band. The bench now integrates the square of inoise_spectrum over frequency itself and prints that.
