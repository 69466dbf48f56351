# Attempts at power

The row limits the supply power at 1.2 V typical to 10 uW, the analog part from an ngspice transient and the logic from OpenSTA on the mapped controller with that run's activity. The power bench averages three whole clk periods of normal conversions of a mid-scale input after start-up (30.5 to 40.5 us of its run), with the bench rectifier's 50 mVpp 134.2 kHz ripple. The architecture's Budgets give 8.6 uW, of which 3.0 uW is the logic.

| attempt | design | analog | logic (internal, switching, leakage) | total | run |
|---|---|---|---|---|---|
| first run | controller with the correction and the gain division fed from raw, which moves at every ready | 5.84 uW | 53.16 uW (32.86, 19.42, 0.88) | 59.00 uW | power, signoff sim at typ |
| 1 | code corrected from raw_code after the capture, calibration sums fed by raw only in the calibration modes | 5.84 uW | 14.84 uW (12.77, 1.21, 0.86) | 20.68 uW | power, signoff sim at typ |
| 2 | attempt 1 with the ones of the verify period counted from the decided bits instead of a register on ready | 5.84 uW | 14.61 uW (12.27, 1.48, 0.86) | 20.45 uW | power, signoff sim at typ (make power) |

The analog part is within its share. The 48 registers clocked by ready take 9.63 uW of the logic, about 0.2 uW each at the mean ready cycle of 303 ns, the 77 registers on clk 1.54 uW and the gates 3.33 uW, of which 0.80 uW is leakage. The bench charges every register clock pin at its clock's full rate, so gating the ready clock would not show in the figure. The next attempt therefore reduces the registers on ready, for example by merging the decided bits into the connect registers (about ten registers, 2 uW). Attempts 1 and 2 are described in doc/notes/logic-power-operand-isolation.md.
