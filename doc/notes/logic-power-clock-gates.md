# Clock gates on ready

The power bench at typical measured 14.61 uW of logic against the 3.0 uW of the architecture's Budgets, and 9.63 uW of it was the clock power of the 48 registers clocked by ready, eleven rising edges a conversion. The attempts at power had taken it that the bench charges every register clock pin at its clock's full rate, so that a gated ready would not show in the figure. A small netlist in OpenSTA shows otherwise, and the controller now gates ready by bits.

## OpenSTA and gated clocks

The experiment is a netlist of 16 registers on clk, 16 behind the library's integrated clock gate sg13g2_lgcp_1 and 16 behind a latch (sg13g2_dllrq_1, open while clk is low) and an AND, with the enable high for one rising edge in eleven. It was simulated in Icarus on the kit's cell models, and OpenSTA 3.1.0 read the VCD of all its nets and pins with clk defined at 300 ns and then at 3000 ns.

| instance | clk at 300 ns | clk at 3000 ns |
|---|---|---|
| register on clk | 0.203 uW | 0.025 uW |
| register behind the integrated gate | 0.024 uW | 0.024 uW |
| register behind the latch and AND | 0.024 uW | 0.024 uW |
| integrated gate | 0.093 uW | 0.044 uW |
| latch of the latch and AND | 0.150 uW | 0.027 uW |

A clock pin on the defined clock's own net is charged at the clock's period, whatever the VCD records. A clock pin behind a gate is charged at the rate that the VCD records, for the library's gate and for a latch and AND alike. The gate's own clock pin sits on the clock's net and pays the full rate, so a gate pays only for a group of registers, and the integrated gate costs about half of what the latch does. The power bench dumps every net and pin of the mapped controller, so its figure credits gated clocks. The power bench's tests include the check "a register behind a clock gate is charged at its recorded rate", which repeats this on a two-register netlist at both clock periods.

## Design

The gate is the module clock_gate in the sequencer's file. Synthesis (where SYNTHESIS is defined) instantiates sg13g2_lgcp_1, and simulation uses a latch that is open while the clock is low and an AND. The cell is on the platform's don't-use list, which keeps synthesis from choosing it but keeps an instance. The flow times each gate's enable against its clock, setup and hold at both library corners.

| clock | registers | rising edges in a normal conversion |
|---|---|---|
| ready | count (4), the delay choice | 11 |
| one gated ready for each raw bit k | bit k, with id at bit 10, the connects of DAC bit k - 2, the half bit's connects at bit 1 and the stop at bit 0 (33 in all) | 1 each |
| gated ready of the trim | trim (6), trim_step (4) | none outside the trim and verify modes |
| clk | mode, window_close, calibrated, raw_code, late, timeout (19) | 1 |
| gated clk of the calibration | wait_count, pos_sum, neg_sum, gain, offset4, cal_done (58) | none outside the wait and calibration modes |
| falling clk | conversion_id, running, late_pending, window_open (4) | 1 |

The gate of raw bit k opens at the decision that sets it, which is the only decision at which its registers change. The bits are no longer cleared at the first decision of a conversion, since that would clock every bit twice, and raw masks them with the decided bits instead.

Count runs through a code that changes one bit a decision, and two from the eleventh to the first, where the binary count changed 20 bits a conversion. The sequencer hands control the decided bits of this conversion in place of the step. The conversion is complete when raw bit 0 is decided, and the long delay is chosen at the readies that find three to six bits decided, which are the ones that connect DAC bits 5 to 2.

## Results

| step | change | logic at typical | total | run |
|---|---|---|---|---|
| before | attempt 2 | 14.61 uW (12.27, 1.48, 0.86) | 20.45 uW | attempt 2's run |
| 1 | clock gates on ready and on the calibration words | 7.17 uW (5.00, 1.29, 0.89) | 13.01 uW | build/runs/power3 |
| 2 | step 1 with the coded count | 6.72 uW (4.71, 1.13, 0.89) | 12.56 uW | build/runs/power4 |

The logic figures give internal, switching and leakage power. Both runs are the power bench at typical through signoff sim, and both give 5.84 uW of analog power. Run power3 is of the controller at 7c7d16c and run power4 of 405ac01, and the commit after it changes only comments, which map to the same netlist. A third run at typical (build/runs/power_base) co-simulated attempt 2's controller, and its recorded inputs serve the replays in this note. Attempt 2's controller, mapped and replayed with them, gave 14.61 uW again. The mapped controller had 5,197 cells at step 1 and 5,204 at step 2 (synthesis, typical library).

OpenSTA's power of each instance in run power4 divides the logic as follows.

| part | cells | power |
|---|---|---|
| gates and buffers | 5,062 | 2.70 uW |
| registers on ready | 5 | 1.08 uW |
| registers on the gated readies of the bits | 33 | 1.01 uW |
| clock gates on ready | 12 | 0.91 uW |
| registers on clk and on falling clk | 23 | 0.59 uW |
| registers on the gated clk of the calibration | 58 | 0.40 uW |
| clock gate on clk | 1 | 0.03 uW |
| registers on the gated ready of the trim | 10 | 0.01 uW |

Two further gates were tried and dropped, one for the upper three bits of a binary count, which rose about half as often, and one for the delay choice, opened at decisions 1, 4 and 8. Mapped and replayed with the activity of run power_base, they saved 0.03 and 0.01 uW, because a gate whose enable moves at most readies costs 0.12 to 0.19 uW itself, and synthesis buffered the rest differently, so that the logic rose from 7.17 to 7.29 uW.

## Checks

The old and new controllers ran side by side in Icarus, fed the same inputs, and every settled output was compared 1 ps after each change. On the logic inputs recorded in run power_base (40.5 us, 125 output changes) every output agreed. A random bench with a comparator stand-in ran five seeds on the final controller, each of 13,400 to 13,900 periods with 300 resets, random pre-charge times, late periods (580 to 620 a seed), timeouts (2,290 to 2,400), decisions completed just past the rising edge (119 to 139) and 301 calibrations, and every output agreed at every change with no unknown value. The mapped netlists of both steps, on the kit's cell models, agreed with the old controller on that bench for one seed each (13,862 and 13,792 periods). These side-by-side benches are scratch files and are not kept in the project.

The logic bench gives failures 0 and unknown_outputs 0 (205 reset checks and 77 bench checks), and pytest passes (135 tests). The offset word fault was regenerated against the new controller, and the logic bench fails with it (9 failures). The flow closed both steps with no route violation and 13 clock gates, at 0.3226 ns of slack at the slow corner and 0.1128 ns at the fast one for step 1 (build/runs/flow1, 5,322 instances) and 0.2535 ns and 0.1187 ns for step 2 (build/runs/flow2, 5,313 instances). Both worst slacks are hold slacks. Attempt 2's controller had closed at 0.091 ns and 0.135 ns.

## What remains

The row asks for 10 uW, which leaves 4.16 uW for the logic beside 5.84 uW of analog. The bench's window starts at the rising edge that ends the calibration, and the code logic settles once there and once more at the next rising edge, where the measured words take effect. These two edges hold about three quarters of the net changes in the window. A replay of run power4's inputs on its netlist from 34.0 us, after both edges, gave 5.43 uW (ready every 295.5 ns), so about 1.3 uW of the figure is that settling. Of the rest, 0.89 uW is leakage and about 2.0 uW is count, the delay choice and the twelve gates on ready, which all see every ready.
