# Model's release deck without an operating point at slow_cold

After the bias gained its Tc ramp leg and was drawn again, the model bench stopped at slow_cold in the clean-clone CI run on commit d07371c. Its release deck runs the core's pre-charge at seven supply points, each from its own operating point. At 1.055 V (vdd - 25 mV) ngspice's gmin stepping, source stepping and transient fallback all failed, with a singular matrix at an internal node of the first rppd segment of the extracted bias and every node voltage NaN afterwards, so the deck's measures failed and the gain_error, sndr and model_agreement rows gave no value there. The points at 1.03 and 1.08 V converged, and so did the same deck at every other corner and sample.

A reset before each point, which solves the operating point from zero instead of from the state that the last point left, failed the same way. In a copy of the deck, both ngspice's own sparse solver in place of KLU and `rshunt=1e12` let the point converge. rshunt draws about 0.4 pA from every held node. In the CI run on commit 299ac63, which used it, the held droop rate that the model takes was 53.5, 47.1 and 172 /s at typ, slow_cold and fast_hot, against 38.7, 33.2 and 157 /s with the sparse solver (signoff sim of the model bench), so it was not kept. The release and charge decks now use the sparse solver. The model bench then ran at every corner and at the four mismatch samples at typ, and its block runs took 538 to 648 CPU s against 471 to 526 s with KLU, in runs that shared the machine with other work.
