# Time step too small on pbias at the phase switch

precharge_step, precharge_ripple and adc_sine stopped with 'timestep too small' at node xbias.pbias, always within a few ns of an IchL or IchS enable edge (the start of a pre-charge, the end of Tc or the trip). It persisted with rshunt, gmin, itl4 = 100, method = trap, a 2 ns maximum step, ideal resistors in place of rppd, and plain capacitors in place of the pbias and pcascode filters. Softer enable edges in the bias (l 0.5u in its enable inverters) were kept but did not cure it alone. With chgtol = 1e-16 every bench ran through, so it is set for every simulation in signoff/slosar.toml and in each deck. The cause inside the models was not found.
