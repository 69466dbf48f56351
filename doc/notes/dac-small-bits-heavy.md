# Small DAC bits heavy by their switches

With every bit lumped into one instance per half and one switch set per bit, the first dac_steps run at typ gave bits 4 to 0 heavy by 0.02 to 0.11 LSB and the half bit by 0.16 LSB, so every carry was 0.4 to 0.5 LSB short. The minimum switch set hangs about 0.6 fF of diffusion and overlap on each charged node, pre-charged to vref with the plate, and adds its injection on connection, the same amount whatever the bit. Bits 8 to 6 scale their connect switches with the bit and stay binary. The capacitors of bits 4 to 0 are now trimmed by the measured excess (0.02 to 0.11 units), and the half bit's charged unit is the kit's smallest square with a minimum bus switch. The half bit can't be trimmed further, so it stays about 0.03 LSB heavy.
