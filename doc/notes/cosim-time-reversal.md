# Time reversal in the Icarus shim

Every whole-converter run printed 'Error: time reversal (...) in Icarus Shim VPI!', first near 1 ns and later at comparator decisions, and signoff voids a run with an ngspice error. The shim advances Icarus whenever an input of the logic changes, and ngspice may still reject that time point afterwards and step back. The first cause was the d_cosim wrapper's 1 ns reset delay, an event inside Icarus at 1 ns. The wrapper now starts its reset at 1 and drops it in the inactive region of time 0, which gives the registers clocked by ready the same reset edge with no event after time 0.

The later ones came from steps rejected right after a bridge handed over ready or dec. Delaying each bridge until its edge had settled (1 ns, 0.6 ns for dec) left 42 errors in a 24 us run. The shim only reports a step back of more than one Icarus tick, so the logic now runs on a 1 ns tick (timescale 1ns/1ns), longer than the benches' 0.5 ns step limit. The same 24 us run then printed no error. The controller's timing moves by less than 1 ns, against about 80 ns between decisions.
