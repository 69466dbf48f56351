# Comparator noise deck of the model stopped at a mismatch sample

In the clean-clone CI run on commit d1364fe the model bench failed at mismatch sample 3 at typ, so the DNL row, which is judged over the four samples, was not measured. The model's comparator noise deck timed the integration from the comparator clock to latchp falling 0.3 V below the supply, with 0.25 mV on the input. The sample's offset outweighed that input, latchn fell instead, the measure failed and ngspice stopped the run with an error.

The deck now watches the lower of the two latch nodes. Run alone with ngspice on the netlists of that CI run, it gives 5.54 ns and 61.9 uV at sample 3 and the same 6.03 ns and 58.7 uV as before at typ. The model bench has not run in CI with the change.
