# Comparator dec settled too close to ready

In comparator_block at typ, dec rose only 0.37 ns before ready, because the output latch and the ready path were both two to four minimum gates behind the latch buffers. The inverter after the decision detect now has 4 um channels, which slows only the ready edge.
