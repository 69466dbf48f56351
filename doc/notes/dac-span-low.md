# DAC span below its floor

With 1.25 um units the dac_steps run at typ gave a span of 0.998 against the floor of 1.01. The parasitics on xp and xn (sampler diffusion, wire load and the connect switches) sample the input too, so the 2.54 fF unit no longer covers the full scale. The unit is now a 1.29 um square (2.70 fF), about 6% larger.
