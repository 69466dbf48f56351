# charge_variation at typical moved with the bootstrapped sampler

With the bootstrapped sampler, `signoff sim signoff/slosar.toml precharge_step --corner typ` completed and gave 0.425 LSB charge, over the 0.4 LSB of charge_variation. The same deck with the unboosted sampler gave 0.248 LSB.

The sampler does not cause it. Read from the two runs, the bus already differs 100 ns after the detector's trip, about 1.4 us before the sampler opens. The second pre-charge at vdd + 25 mV ended 2.2 ns later with the new netlist (5.1194 against 5.1172 us), while the one at vdd - 25 mV ended 0.8 ns earlier. IchS at about 300 nA on the 1.56 pF bus makes each nanosecond of trip time about 0.3 LSB of charge_variation, so a shift of one or two time steps in the trip moves the figure by that much. The same two decks with reltol 1e-4 and a 0.25 ns step limit gave 0.222 LSB each, with v_low and v_high equal to 0.1 uV between the two samplers.

There is no change to the sampler. At ngspice's default tolerances and the 0.5 ns step limit, the precharge_step figure scatters by about 0.2 LSB when an unrelated block changes its node count or its edges. A reading near the limit needs a tight-tolerance rerun before a design change is blamed for it.

precharge_step now runs with reltol 1e-4. At that reltol alone the operating point at slow_cold did not converge (gmin and source stepping failed), and with vntol 1e-7 beside it the operating point converges at typ, slow_cold and fast_hot. The bench then gives 0.042, 0.144 and 0.103 LSB charge at typ, slow_cold and fast_hot with the drawn detector and bias, and 0.139 at slow_cold with a 0.4 ns step limit in place of 0.5 ns (signoff sim of a scratch copy of the configuration at each corner). A run takes about 5 minutes, as before.
