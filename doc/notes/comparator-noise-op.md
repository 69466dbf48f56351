# Comparator noise operating point with the supply at zero

The first comparator_noise run at typ printed 1 V rms of input noise. The rectifier model ramps its mean from zero at time zero, so the .noise operating point had 0.17 V on vdd and the comparator was unbiased. The bench now gives the rectifier's mean source a dc value equal to the corner supply before the operating point.
