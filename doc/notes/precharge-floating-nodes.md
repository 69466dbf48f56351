# Bus droop through floating sampled nodes

The first precharge_step run gave 0.62 LSB charge at fast_hot, against 0.06 at typical. The bus drooped by 11 mV over the 2.4 us hold, and an operating-point run with vcap held at 0.4 V showed 3.4 nA leaving it, 91 pA through each off NMOS of the connect gates. The bench had left xp and xn as bare capacitors, so they sat near 0 V and those NMOS saw no negative gate drive. In the converter the sampler holds xp and xn at the input common mode, where the same switches are off by 0.4 V. The bench now holds them at 0.55 V through 1 kohm, and fast_hot gives 0.21 LSB charge.
