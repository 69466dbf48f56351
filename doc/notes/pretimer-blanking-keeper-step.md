# Pretimer blanking keeper flipped inside one time step

At a 1.6 ns step limit adc_dc stopped with 'timestep too small' at 57.26 us at typ, at 27.26 us, 67.27 us and 37.26 us in typ samples 1 to 3, each about 60 ns after a pre-charge started. The runs saved the pretimer's nodes and were read at the last accepted points. In every run the blanking ramp had reached about 0.45 V, the threshold of its starved inverter, and blank_b fell from 1.0 V to 0.4 V over the last two steps while the keeper began to lift blank. The inverter and the keeper form a loop, and blank_b and blank_ok, with only gate loads, let the loop close within the next step.

In the trial, blank_b and blank_ok carried about 20 fF each, as the pretimer's latch nodes do. With them the runs at typ and typ sample 1 went past the blanking of every pre-charge, and the run at typ went through all 74 us. In the same run at typ blank_ok rose 72 ns after prec instead of 68 ns, a small change against a pre-charge of about 0.9 us at typ.

These loads were not kept in the design. At 1.2 ns the eight converter runs took no less analysis time than at 0.8 ns (Attempt 4 in the attempts at simulation_cost), so the converter benches keep the 0.8 ns limit, at which the unloaded nodes hold.
