# Small DAC bits heavy by their switches

With every bit lumped into one instance per half and one minimum switch set per bit, the first dac_steps run at typ gave bits 4 to 0 heavy by 0.02 to 0.11 LSB and the half bit by 0.16 LSB, so every carry was 0.4 to 0.5 LSB short. A switch set hangs the same diffusion on each charged node, pre-charged to vref with the plate, and the same injection on each connection, whatever the bit. Once the connect switches scaled with the bit for slow_cold, bits 4 to 2 turned light by up to 0.08 LSB instead. Bits 2 to 0 are now trimmed from the measured steps, and bits 8 to 3 keep the area of their units.

The half bit was still 0.16 LSB heavy with the kit's smallest charged unit, and a smaller empty unit made it lighter by only 0.15 LSB per 0.57 fF. Its charged unit lands on a node near 0.56 V, above vref, so a larger charged unit gives back part of its charge. A 4.3 fF charged unit with a 2.1 fF empty one brought the half bit to within 0.01 LSB at typ.
