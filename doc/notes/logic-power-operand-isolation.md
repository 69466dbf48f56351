# Correction and gain division recomputed at every ready

The power bench at typical measured 53.2 uW of logic (internal 32.9, switching 19.4, leakage 0.88) against the 3.0 uW of the architecture's Budgets, with 5.84 uW of analog. The code register took `correct(raw, gain, offset4)` and the gain register took the quotient of the span, which was formed from `neg_sum + raw`. raw moves at every ready, eleven times a conversion, so the 16 by 16 bit multiply and the 32 by 13 bit division (about 1,260 and 1,700 of the 5,111 mapped cells) settled again after every decision in every mode, although their results are taken once a conversion and once a start-up.

## Changes

| step | change | logic at typical |
|---|---|---|
| before | | 53.16 uW |
| 1 | code corrected from raw_code, calibration sums fed by raw only in the calibration modes | 14.84 uW |
| 2 | ones of the verify period counted from bits, not kept in a register on ready | 14.61 uW |

The code is now the correction of raw_code, which moves once a conversion at the capture, so the multiply settles once a conversion and the code follows the same rising edge as before. Its measured words apply from the capture after the one that stores them, through a flag that follows cal_done by one period, and the code reads 512 until the capture that ends the discard period. The code is therefore a combinational output of registers, which settles within the multiply's delay after each rising edge and is held to the 100 ns bound of the constraints like the other codes and flags.

The calibration sums take raw through an AND with the calibration modes, which change only at rising edges. Outside calibration the divider's inputs are the stored sums and stand still, and in the last calibration period the sum before the capture and the stored sum after it are the same word, so the divider does not move at the capture either.

The verify step read the ones of the first ten decisions from a four-bit register on ready. The count is now formed from bits, which hold those ten decisions when the count is read. The verify mode is entered only after a full conversion, so no decision of an earlier period is counted. The same change for the search step (counting it from count) was dropped, because a decision completed just past the rising edge that enters the trim mode then steps the trim differently.

The first step left the mapped netlist at 5,095 cells and the second at 5,157 (synthesis, typical library). The flow closed at 5,227 instances with no route violation, 0.091 ns of slack at the slow corner and 0.135 ns at the fast one.

## Checks

The logic test, the connect-edge bench and the model tests pass unchanged, and the logic bench gives failures 0 and unknown_outputs 0 (77 checks). The offset word fault was regenerated against the new controller, with the same change, and the logic bench fails with it (9 failures). The old and new controllers were run side by side in Icarus for 300 resets and 13,679 periods with random pre-charge times, late periods (998), timeouts (2,114), decisions completed just past the rising edge (372) and 299 calibrations, and every output agreed at every change. The power bench's replay of the mapped netlist registered the same codes and raw codes as the co-simulated run.

## What remains

In the final run the logic takes 14.61 uW (internal 12.27, switching 1.48, leakage 0.86), with 5.84 uW analog and 20.45 uW in all. The 48 registers clocked by ready take 9.63 uW, about 0.2 uW each at the mean ready cycle of 303 ns, the 77 registers on clk take 1.54 uW and the gates 3.33 uW, of which 0.80 uW is leakage. The bench gives every register clock pin the activity of its clock's period, so a gated ready clock would be charged at the full rate, and what is left over the budget is the count of registers on ready (sequencer 26, connects, finished and the delay choice 22).

The figures come from three runs at typical. build/runs/power_base holds the ngspice run and the step 1 controller, build/runs/power the step 2 controller, and build/flow the flow of step 2. The figure before the change is the controller of the commit before it, mapped and replayed with the activity of the first run, whose ports behave the same.
