Supply-step run stalls at the detector trip

The precharge_block bench at fast_hot stopped with "timestep too small, trouble with node supply" at the trip of the run 25 mV above the mean. The bench currents standing in for IchL and IchS took their switching threshold from v(supply), and the rail node had no capacitance at all, so the solver could not settle the current step at the trip. The threshold is now a fixed half supply and the rail carries a 50 fF estimated wire load, and the run completes at every corner.
