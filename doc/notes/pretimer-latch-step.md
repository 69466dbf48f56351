Run latch flips in one coarse time step

In precharge_block at typ the second pre-charge ended 45 ns after pre_go rose, with cross low and the blanking not yet over. The NAND of the run latch flipped within a single 1 ns step while both of its inputs stayed high, as the blanking ramp crossed the threshold of its starved inverter, so the flip was numerical and not a circuit fault. The bench now limits the step to 0.3 ns, and both pre-charges then end on an accepted crossing.
