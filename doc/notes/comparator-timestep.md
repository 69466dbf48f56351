# Comparator block bench stopped on timestep too small

With a 1 ns maximum step the comparator_block transient at typ stopped at 264 ns with "timestep too small" on the supply node, even with gear integration and reltol 1e-4. The self-timed loop switches faster than the step control can recover from a 1 ns stride. The timing transient now runs with a 0.1 ns maximum step.
