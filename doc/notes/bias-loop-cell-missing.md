# Bias loop bench found no cell

The first bias_loop run failed at every corner with "unknown subckt" for bias_core. signoff supplies a cell's file only when the deck instantiates the cell by name, and that deck instantiated only the two halves of bias. The bench now also instantiates an intact bias on its own supply, and prints op_mismatch_mv, the difference of nbias between the intact and the cut copies.
