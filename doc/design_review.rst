Design review
=============

The plan was reviewed before design by reviewers who had only the specification and the plan. Each finding below was worked through a concrete case. The table keeps the failing case, its severity, the fix taken, and the test or run that covers it now. A finding whose part is not built yet stays on the pending list in signoff/pending, and the table says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - Charge sharing attenuates the residue 1.0 times at the sign decision and 2.3 times at the last, so a 2 mV comparator offset moves the thresholds by 2 to 4.6 mV, gives missing codes and costs SNDR.
     - serious
     - Six-bit capacitive trim (0.15 to 0.25 mV a step) searched at start-up with xp shorted to xn, before gain calibration.
     - The logic test checks that a planted offset of 5.3 steps is trimmed to within one step. adc_dc and adc_sine run the trim on transistors and print the trim word, and adc_dc runs four fixed-seed mismatch samples. The model takes the offset, trim step and each decision's attenuation from its own block runs at each corner and sample, runs the trim search of the controller RTL and gives DNL 0.81, 0.88, 0.75 and 0.56 LSB with trim words 28, 28, 45 and 22 at typ mismatch samples 1 to 4 (clean-clone CI run on commit b01d1c7). The DNL misses its stretch limit of 0.8 LSB at samples 1 and 2.
     - covered by the model, stretch DNL missed at two samples
   * - 2
     - A minimum NMOS switch at zero gate drive leaks 0.17 nA at fast_hot, so a unit plate waiting for its bit loses up to 0.6 LSB.
     - serious
     - Every charged plate waits on the vcap bus until its bit connects. Ground switches of plates that join the sampled nodes are stacked NMOS pairs, and the bus reset is stacked too.
     - precharge_step reads the held charge 2.4 us after the pre-charge ends. The model takes the held and sampled droop rates from its block runs (55, 48 and 177 /s held, 82, 6.3 and 2004 /s sampled at typ, slow_cold and fast_hot) into its gain error and SNDR (clean-clone CI run on commit b01d1c7). The sampled droop at fast_hot misses its budget (sampled_node_droop in signoff/pending).
     - covered, fast_hot droop pending
   * - 3
     - The SNDR budget had no room for capacitor mismatch.
     - serious
     - Comparator noise is held to 90 uV rms and the mismatch term is budgeted.
     - The model takes each DAC bit's step from its own block run at each mismatch sample, so the capacitor mismatch is the kit's. Its SNDR is 58.56, 59.03 and 56.60 dB at typ, slow_cold and fast_hot and 58.19, 57.25, 58.32 and 58.69 dB at typ mismatch samples 1 to 4 (clean-clone CI run on commit 0550304).
     - covered by the model
   * - 4
     - Calibration could run while the bias is still starting.
     - serious
     - The controller waits for the third rising clk edge after the release and discards that period's conversion, so the trim starts at about 20.5 us. The bias settles to 0.1% by 16.5 us.
     - startup prints t_settle_fine_us (13.9 to 16.5 us over the corners). adc_dc and adc_sine start from the 10 us supply ramp at every corner.
     - covered
   * - 5
     - The corrected code wrapped at full scale when the gain word exceeds one.
     - minor
     - The corrected code saturates at 0 and 1023.
     - The logic test converts 5% over range at both ends with spans of 1.04 and 1.05.
     - covered
   * - 6
     - The charge-variation budget held only at slow_cold currents.
     - serious
     - The budget is written in charge at each corner, and the overshoot IchS td is held below 20 fC.
     - charge_variation runs at every corner on precharge_step.
     - covered on the schematic
   * - 7
     - CI time was underestimated two to five times.
     - serious
     - One conversion a DC level, a 32-sample sine, faults on short benches, and the measured rate of one conversion in the README.
     - The README gives the CPU time of each whole-converter run and the CI time of .ci/run. The whole-converter benches run in CI, over the plan's minutes (finding 11).
     - partly covered
   * - 8
     - The span bound ignored the sampling parasitics, so codes near both ends were lost.
     - minor
     - The unit is sized for a span between 1.01 and 1.12, counting the parasitics.
     - adc_dc prints span at each corner, and its outer levels sit at 0.499 V (second review, case 3).
     - covered, see the README
   * - 9
     - The detector started every pre-charge already tripped.
     - serious
     - The detector output is held at not-crossed while PreC is low, crossings are blanked for 50 ns, and pre_done is cleared at each start.
     - precharge_step judges the second of two consecutive pre-charges.
     - covered
   * - 10
     - A timed-out conversion ran into the next pre-charge.
     - serious
     - The rising clk edge gates the comparator and every connect driver at once, and a pre-charge still running at the falling edge is ended there and flagged.
     - The logic test has the late pre_done and slow comparator cases. adc_dc forces one late pre-charge (vref held at the supply for a period) and prints late_flagged and recovery_error_lsb.
     - covered, see the README

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - A floating bit moves the differential charge by twice its own charge, so a change of the held bus charge counts twice. Counted once, charge_variation passes at 0.8 LSB.
     - serious
     - precharge_step prints dq_lsb as twice the change of the held charge over the LSB charge, and the bus budget is 0.39 fC. The model's agreement row counts the same way, and gives 0.003, 0.020 and 0.009 LSB charge at typ, slow_cold and fast_hot (clean-clone CI run on commit b01d1c7).
     - precharge_step at every corner, and the measurement test of the factor.
     - fixed
   * - 2
     - The rising edge that registers the result also cleared the sequencer holding it.
     - serious
     - The sequencer is never cleared by clk. A conversion identifier toggles at the falling edge, and the first decision of a new conversion restarts the sequencer, so the raw code stays intact through the rising edge.
     - The logic test checks every code it registers.
     - fixed
   * - 3
     - The converter could clip inside its full scale and still pass every row.
     - serious
     - The outer DC levels sit at plus and minus 0.499 V, and adc_dc prints the span.
     - adc_dc at every corner prints its span and the codes of plus and minus 0.499 V.
     - covered, see the README

Findings of the review of the first landing and of the revised DAC plan
-----------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 11
     - A whole-converter run cost about 350 CPU s a clk period with tight tolerances, so no run finished in CI.
     - serious
     - Default tolerances with KLU, a lumped DAC with one switch set a bit, fewer comparator devices, a 1 ns logic tick and a three-period start-up wait taken from the startup bench. The comparator latch, its output latch, its delay detector, the detector output and the pretimer latches are loaded so that every self-timed edge outlasts the 0.8 ns step limit and is seen by the step control.
     - adc_dc runs in CI at every corner and sample that it is locked for, at about 58 s of analysis a clk period at its 0.6 ns step limit (1283 to 1338 s a run in the clean-clone CI run on commit b01d1c7, 1128 to 1147 s at 0.8 ns in the one on 5a9cf49), and adc_sine runs in CI (2262 s and 2303 s in the same runs). A 1.0 ns step limit and ngspice's default trtol were tried and stopped runs, and a 1.2 ns limit with more self-timed nodes loaded ran but took no less time (the attempts at simulation_cost).
     - partly fixed, over budget, four attempts recorded, out of reach for the present circuit, listed
   * - 12
     - Bridges with two thresholds counted an edge twice, so conversions ended after 6 of 11 decisions.
     - serious
     - One threshold at half the supply on every bridge into the logic.
     - The controller's record counts the decisions of every conversion, and adc_dc and adc_sine fail when one has other than eleven.
     - fixed
   * - 13
     - Every whole-converter log held a time reversal error from the Icarus shim.
     - serious
     - Reset edge at time 0 with no later event in the wrapper, and the logic on a 1 ns tick.
     - Every whole-converter run, whose log signoff voids on any error.
     - fixed
   * - 14
     - The small DAC bits were heavy by their switches' diffusion, about 2 LSB of DNL at each bit-4 carry.
     - serious
     - Connect switches scaled with the bit, bits 4 to 0 and the half bit trimmed net of their switches.
     - dac_steps (make blocks, with method gear, reltol 1e-4 and chgtol 1e-16 in the deck, since 1 LSB is 0.45 mV on the sampled nodes) gives bit_error_lsb 0.173, 0.206 and 0.282 at typ, slow_cold and fast_hot (signoff sim at each corner). Not in CI.
     - fixed on the schematic, bench outside CI
   * - 15
     - The empty-side connect switches held xp and xn off a grounded plate with one NMOS at zero gate drive.
     - serious
     - The empty-side NMOS is a stacked pair.
     - sampled_droop (make blocks) holds xp and xn through the sampler with every bit waiting for 1.4 us. It gives 1.41, 0.058 and 0.004 LSB at fast_hot, typ and slow_cold (signoff sim at each corner), against 0.1 LSB. A waiting bit's empty plate is grounded, so its off empty-side stack still leaks about a third of a single device.
     - measured, missed at fast_hot, listed
   * - 16
     - Phase one fell short at slow_cold, with the IchL mirror shorter than the reference.
     - serious
     - IchL mirror at the reference's length of 1 um. With 28 fingers phase one ended at 0.945 of vref at slow_cold, above the 0.92 ceiling, so it had 26. Once the bus reset emptied the bus (finding 29) the Tc capacitor grew from 11.3 to 12.1 um. Finding 37 replaced both sizes.
     - precharge_ripple and precharge_step print ratio_tc from the full core. precharge_ripple gives 0.817 to 0.830 over corners and ripples (clean-clone CI run on commit b01d1c7). precharge_step gave 0.770 to 0.809 at the four crossings on the circuit before finding 37 (make crossings, doc/crossings.md).
     - fixed
   * - 17
     - charge_variation at slow_cold was set by a switch-off kick on vcap.
     - serious
     - Attempts 2 and 3 are recorded in the attempts file of the row. The cause was the bus switches' lag (finding 28), mended by attempt 4.
     - precharge_step at every corner with the drawn detector and bias, in signoff/slosar.toml and signoff/detector.toml (0.029, 0.147 and 0.091 LSB charge at typ, slow_cold and fast_hot, clean-clone CI run on commit b01d1c7).
     - fixed
   * - 18
     - precharge_step took its control from an ideal source and held xp and xn by an ideal source.
     - serious
     - The control comes through an inverter pair on the stepped supply, and the sampler holds xp and xn.
     - precharge_step.
     - fixed
   * - 19
     - The documents claimed more than was run.
     - minor
     - The README, datasheet, this table and signoff/pending say what each figure's run was.
     - The README against the CI run of this landing.
     - fixed
   * - 20
     - Sampling and the first decision shared one clk edge.
     - minor
     - The comparator holds its first evaluation 4.1 to 7.0 ns behind en.
     - comparator_block prints t_first_ns (make blocks).
     - fixed on the schematic
   * - 21
     - The first evaluation took 27.5 mV from xp at 0.8 V.
     - serious
     - Not yet mended. comparator_block reads the change of the held difference at five inputs (about 21 mV at plus and minus 0.45 V at typ, 4.7 to 5.7% of the input, comparator_block before the latch was slowed), mostly a gain error that calibration removes.
     - comparator_block reads the kick kept until the second evaluation at five evenly spaced inputs and prints its distance from a straight line. On the comparator with its clock gate output loaded and its split delay capacitor it is 0.008, 0.002 and 0.043 LSB at typ, slow_cold and fast_hot and 0.002 to 0.015 LSB at the crossings (signoff sim at each corner), against 0.1 LSB. It was 0.142 LSB at fast_hot before, and no run separated which change moved it. The nodes are held on ideal switches and 2.2 pF rather than through the sampler.
     - met on the block bench
   * - 22
     - The bus lost charge as the bits left it.
     - serious
     - Minimum bus switches with two dummies on the bus side, driven by the connect gates.
     - dac_steps in the real disconnect order, as for finding 14.
     - fixed on the schematic, bench outside CI
   * - 23
     - Off PMOS switches coupled the supply onto held plates.
     - serious
     - NMOS only on the charged side, so no PMOS drain touches the bus or a waiting plate.
     - dac_steps prints supply_lsb for 25 mV between the trip and the first connection (-0.109, -0.0003 and 0.103 LSB at typ, slow_cold and fast_hot, same runs as finding 14).
     - fixed on the schematic, bench outside CI
   * - 24
     - Releasing every bit at once trades one error for a larger one.
     - serious
     - Not taken. The bits wait on the bus.
     - As finding 22.
     - closed
   * - 25
     - A smaller comparator pair misses the trim range or the noise budget.
     - serious
     - The pair keeps its area and the trim unit grew. The trim reaches -4.63 to +4.37 mV at slow_cold (comparator_block on the slowed latch) and -4.75 to +4.47 mV at the ss_fast_passives crossing, against about 5.4 mV of 3 sigma offset.
     - comparator_block and comparator_noise (make blocks), dc_levels_mismatch.
     - open, listed
   * - 26
     - The CPU table counted too few periods.
     - minor
     - The CPU time of each whole-converter run is measured.
     - The README's CPU figures, from the adc_dc and adc_sine runs of CI.
     - measured, over budget, listed

Findings of the review of the third landing and of the plan's revisions after it
--------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 27
     - At slow_cold and the ripple trough a signal gate was 12.5 kohm at mid-swing, and the sampler alone held the -1 dBFS sine at 46.5 dB.
     - serious
     - The NMOS of each signal and calibration gate is bootstrapped by a 150 fF cap_cmim, about 13 times its boosted node, charged to vdd while the gate is off. Eight MOS a gate, the PMOS kept, the trim short unboosted.
     - sampler_track (make blocks and make crossings) holds the adc_sine input through 1 kohm a side with the comparator and the DAC as load. It gives 75.6, 78.2 and 75.2 dB at typ, slow_cold and fast_hot and 69.2 to 78.4 dB at the four crossings, against 67 dB, and a signal gate of 250, 277 and 227 ohm at 0.3, 0.55 and 0.8 V at slow_cold (signoff sim at each corner).
     - fixed on the schematic, bench outside CI
   * - 28
     - charge_variation at slow_cold was set by the lag of each plate behind the bus through its bus switch.
     - serious
     - Bus switches of bits 8, 7 and 6 at 2.4, 1.2 and 0.6 um with dummies of half that width, recorded as attempt 4 in the attempts file of the row. The three bits are trimmed together for their carries (finding 36).
     - precharge_step at every corner, with the drawn detector and bias in signoff/slosar.toml and signoff/detector.toml. It also prints the largest plate lag, 0.67 mV at slow_cold (bit 5, still at 0.3 um).
     - fixed, lag of bits 6 and 5 listed
   * - 29
     - The 40 ns reset left the bus at 46 to 50 mV at slow_cold.
     - minor
     - The stacked reset is 1.2 um a side. It leaks 213 pA at fast_hot with 0.4 V across it, the same for every waiting bit and both supply steps.
     - dac_steps prints reset_bus_mv and reset_plate8_mv at the end of each reset, 1.63 and 1.53 mV below ground at slow_cold from the reset's own turn-off charge (signoff sim). The full reset lengthened phase two, so the Tc capacitor grew from 11.3 to 12.1 um and phase one ended at 0.79 to 0.83 of vref at the three corners and 0.77 to 0.81 at the crossings (precharge_ripple and precharge_step, signoff sim at each corner), before finding 37.
     - fixed
   * - 30
     - conversion_time at slow_cold had 4% margin.
     - serious
     - The comparator's delay ramp has a second capacitor half that a logic output switches out, for 0.72 of the long delay, and the decisions that need less settling take it (finding 34). The loads that exist only for the step control are marked in the comparator's netlist.
     - conversion_time at every corner: 908, 1180 and 734 ns at typ, slow_cold and fast_hot (clean-clone CI run on commit b01d1c7), so slow_cold is 16% inside the limit. comparator_block prints both delays (make blocks).
     - fixed
   * - 31
     - late and timeout reached no port, pre_done was the inverse of PreC, and the late period was forced through vref.
     - minor
     - late and timeout are ports of the IP. pre_done is a flag in the pretimer that only an accepted crossing sets and that clears while precharge is high and pre_go still low. adc_dc starves the ninth period's pre-charge with a 1 uA bench sink on the bus, and vref stays at 0.4 V.
     - adc_dc prints the code, late and timeout of the starved period and of the next, which converts +0.25 V after -0.375 V and -0.0625 V. At every corner the starved period registers code 0 with late and timeout set, and the next reads +0.25 V within 1 LSB with both flags low (clean-clone CI run on commit b01d1c7). The logic test covers the ports.
     - fixed
   * - 32
     - The outer DC levels saturate, which hides a positive error.
     - minor
     - adc_dc prints the unsaturated corrected value of each level beside its code, and the row still judges the code.
     - adc_dc at every corner. The worst unsaturated error is 0.75, 1.41 and 1.14 LSB at typ, slow_cold and fast_hot (clean-clone CI run on commit b01d1c7).
     - fixed
   * - 33
     - A period with no decisions registered the code of two periods before with no flag, and a late calibration period stored a wrong word.
     - serious
     - Each conversion starts at the falling edge, where the controller sets its identifier apart from the sequencer's, so step and raw code read zero until the first ready. A period without an ended pre-charge keeps the comparator off and is flagged, and a trim, verify or calibration period that is late or times out is run again.
     - The logic test starves one period of the trim, the verify and each calibration step and checks the flags, the repeat and the trim, gain and offset words against an unstarved run and a computation from the accepted raw codes. It also covers a late normal period and a period with no decisions. The controller with the old identifier, patched into a copy, fails it.
     - fixed
   * - 34
     - The small-bit shortcut assumed that bits 8 to 4 settle alike and bit 7 slowest.
     - serious
     - Measured instead. dac_steps reads each bit's residue 60, 80 and 100 ns after its connect edge, and at slow_cold bits 8, 7 and 6 reach a quarter LSB in 54, 34 and 43 ns, bits 5, 4, 3 and 2 in 59, 77, 91 and 98 ns, and bits 1, 0 and the half bit in 54, 13 and 3 ns (signoff sim). So the decisions after bits 8 to 6 and after bits 1, 0 and the half bit take the short delay and those after bits 5 to 2 keep the long one.
     - dac_steps at every corner (make blocks), the logic test for which decisions take the short delay, and conversion_time.
     - fixed on the schematic
   * - 35
     - late was registered at the falling edge and code and timeout at the rising edge.
     - minor
     - late is registered at the rising edge with code and timeout.
     - The logic test reads code, late and timeout together at the rising edge.
     - fixed
   * - 36
     - Bit 8's turn-off charge outgrew the DAC's binary budget.
     - minor
     - The carry into each large bit is budgeted against the bits below it, and bits 8, 7 and 6 are trimmed together (1.15, 0.55 and 0.2 units), not bit 8 alone.
     - dac_steps prints carry_K_lsb for every bit. The carries into bits 8, 7 and 6 stay within 0.075 LSB at typ, slow_cold and fast_hot, and the worst bit or carry error is 0.034, 0.140 and 0.132 LSB (signoff sim at each corner).
     - fixed on the schematic, bench outside CI

Faults found in later runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 26 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 37
     - Mismatch at slow_cold ended phase one at 0.64 to 1.06 of vref, pre_done up to 1751 ns after the edge.
     - serious
     - Tc ramp fed by a quarter copy of the IchL leg, IchL at 40 fingers.
     - precharge_mismatch, 20 samples a corner.
     - fixed
   * - 38
     - 13.56 MHz ripple moved the held charge 4.1 LSB charge and the calibrated gain 2.6 LSB.
     - serious
     - 1 pF from idet to vdd, bus gates pulled up through a 210 ns filter.
     - precharge_ripple_charge, adc_dc, CI on 84c69e4.
     - fixed
