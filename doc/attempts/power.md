# Attempts at power

The row limits the supply power at 1.2 V typical to 10 uW, the analog part from an ngspice transient and the logic from OpenSTA on the mapped controller with that run's activity. The power bench averages three whole clk periods of normal conversions of a mid-scale input after start-up (30.5 to 40.5 us of its run), with the bench rectifier's 50 mVpp 134.2 kHz ripple. The architecture's Budgets give 8.6 uW, of which 3.0 uW is the logic.

| attempt | design | analog | logic (internal, switching, leakage) | total | run |
|---|---|---|---|---|---|
| first run | controller with the correction and the gain division fed from raw, which moves at every ready | 5.84 uW | 53.16 uW (32.86, 19.42, 0.88) | 59.00 uW | power, signoff sim at typ |
| 1 | code corrected from raw_code after the capture, calibration sums fed by raw only in the calibration modes | 5.84 uW | 14.84 uW (12.77, 1.21, 0.86) | 20.68 uW | power, signoff sim at typ |
| 2 | attempt 1 with the ones of the verify period counted from the decided bits instead of a register on ready | 5.84 uW | 14.61 uW (12.27, 1.48, 0.86) | 20.45 uW | power, signoff sim at typ (make power) |
| 3 | attempt 2 with each bit's registers on a clock gate that opens only at its decision, the trim and calibration registers gated outside their modes, and count in a code that changes one bit a decision | 5.84 uW | 6.72 uW (4.71, 1.13, 0.89) | 12.56 uW | power, signoff sim at typ on 405ac01 (build/runs/power4) |

The analog part is within its share. Before attempt 3 the 48 registers clocked by ready took 9.63 uW of the logic, about 0.2 uW each at the mean ready cycle of 303 ns. Attempts 1 and 2 took it that the bench charges every register clock pin at its clock's full rate. A small netlist showed that OpenSTA charges only the pins on a clock's own net at its period, and pins behind a clock gate at the rate that the VCD records, so attempt 3 gates ready. Its first step, the clock gates alone, gave 7.17 uW of logic and 13.01 uW in all (build/runs/power3). The flow closed attempt 3 with no route violation and 0.2535 ns and 0.1187 ns of slack at the slow and fast corners.

Of the 6.72 uW, about 1.3 uW is the code logic settling at the two rising edges that end the calibration, at the start of the bench's window, 0.89 uW is leakage, and about 2.0 uW is count, the delay choice and the twelve clock gates that see every ready. Attempts 1 and 2 are described in the note Correction and gain division recomputed at every ready, and attempt 3 in the note Clock gates on ready.

In the clean-clone CI run on commit cc93862, with the decided bits taken from a table of the count's codes, the power bench gave 12.61 uW at typ: analog 5.84 uW and logic 6.77 uW (internal 4.77, switching 1.14, leakage 0.86).
