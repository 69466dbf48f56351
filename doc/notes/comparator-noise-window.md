# Comparator noise band taken from a power-up clock edge

After the enable delay was added, comparator_noise at fast_hot printed an integration time of 27.5 ns and 33 uV of noise. The bench supply ramps in 1 ns, the clock pulses once during that ramp, and the integration time was measured from that pulse, so the noise band was set ten times too narrow. Both ends of the measurement now wait 15 ns, which gave 3.76 ns and 78 uV.
