# DC levels changed while they were sampled

The first complete adc_dc runs read +0.499 V as code 913 and -0.499 V as code 68 at typ, errors of -110 and +67 LSB, alternating in sign from level to level, while the calibration gave a span of 1.061. The bench changed each level at the falling clk edge that ended the sample before it, which is the edge at which the sampler opens, and the sampler opens a few ns after clk falls, so every sample was taken while its input was already moving towards the next level. Each level now changes 100 ns after that falling edge, once the sampler has opened, and the same runs then read the levels within a few LSB. The forced late period also held vref at 0.9 V, which the bus still reached at fast_hot, so vref is now held at the supply for that period.
