# DAC drivers too costly to simulate

The first bit driver had a delayed copy of connect, a nand for the enable, a nor for the bus and two gates for the polarity, 28 devices a bit. At about 5 ms an iteration for the whole converter, the DAC's 500 devices dominated. The logic now gives each bit a positive and a negative connect, and the driver is a nor for the bus switch and two inverter pairs for the transmission gates, 12 devices a bit. The bus switch opens one stage ahead of the gates, and the two may overlap as a bit disconnects because the bus is reset right after.
