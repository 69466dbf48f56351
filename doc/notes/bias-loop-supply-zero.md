# Bias loop gain read at a supply of zero

The first bias_loop run at fast_hot printed a flat loop gain of -56 dB from 1 Hz to 10 GHz. The rectifier model ramps its mean with a pwl source, whose value at time zero (0 V) is what the operating point takes, so the reference was unpowered and only capacitive feedthrough was measured. The bench now alters the rectifier's mean source to a dc value equal to the corner supply before the operating point, and prints nbias_mv so that an unbiased run shows.
