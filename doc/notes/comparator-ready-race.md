# Comparator ready and dec crossed within one time step

In the first timing run at default tolerances, the latch node, dec and ready all moved within one 1 ns step, and dec crossed half the supply 0.6 ns after ready. A bridge into the logic that sees both cross in the same step gives the sequencer a race between its clock and its data. The inverter that drives ready_b now pulls down through a 0.15/2 um NMOS into 15 fF, which puts ready 1.2 ns behind dec at fast_hot and 2.1 ns at slow_cold.
