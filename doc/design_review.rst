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
     - The logic test checks that a planted offset of 5.3 steps is trimmed to within one step. adc_dc and adc_sine run the trim on transistors and print the trim word, and adc_dc runs four fixed-seed mismatch samples. The model's DNL with offset is pending.
     - partly covered
   * - 2
     - A minimum NMOS switch at zero gate drive leaks 0.17 nA at fast_hot, so a unit plate waiting for its bit loses up to 0.6 LSB.
     - serious
     - Every charged plate waits on the vcap bus until its bit connects. Ground switches of plates that join the sampled nodes are stacked NMOS pairs, and the bus reset is stacked too.
     - precharge_step reads the held charge 2.4 us after the pre-charge ends. The droop run in the model is pending.
     - partly covered
   * - 3
     - The SNDR budget had no room for capacitor mismatch.
     - serious
     - Comparator noise is held to 90 uV rms and the mismatch term is budgeted.
     - The model's SNDR over mismatch is pending, because the model is not built.
     - pending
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
     - precharge_step prints dq_lsb as twice the change of the held charge over the LSB charge, and the bus budget is 0.39 fC. The model's agreement row will count the same way.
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
     - adc_dc runs in CI at every corner and sample that it is locked for, at 37 to 45 s of analysis a clk period (813 to 838 s a run in the clean-clone CI run on commit 75ea4a2, 991 to 1047 s in the one on 97b6d10), and adc_sine runs in CI (1652 s and 1962 s in the same runs). A 1.0 ns step limit and ngspice's default trtol were tried and stopped runs (the attempts file of simulation_cost).
     - partly fixed, over budget, three attempts recorded, listed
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
     - IchL mirror at the reference's length of 1 um. With 28 fingers phase one ended at 0.945 of vref at slow_cold, above the 0.92 ceiling, so it has 26.
     - precharge_ripple and precharge_step print ratio_tc from the full core. precharge_step gives 0.824, 0.892 and 0.842 at typ, slow_cold and fast_hot, and precharge_ripple 0.846 to 0.892 over corners and ripples (signoff sim at each corner with 26 fingers). At the four crossings precharge_step gives 0.824 to 0.884 (make crossings, doc/crossings.md).
     - fixed
   * - 17
     - charge_variation at slow_cold was set by a switch-off kick on vcap.
     - serious
     - Attempts 2 and 3 are recorded in the attempts file of the row.
     - precharge_step at every corner, on the schematic in signoff/slosar.toml and with the drawn detector and bias in signoff/detector.toml (2.475 and 2.165 LSB charge at slow_cold, clean-clone CI run on 97b6d10).
     - missed at slow_cold, listed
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
     - comparator_block reads the kick kept until the second evaluation at five evenly spaced inputs and prints its distance from a straight line. It is 0.025, 0.004 and 0.142 LSB at typ, slow_cold and fast_hot (signoff sim at each corner), against 0.1 LSB, with a straight part of -0.08, -0.01 and -0.38% of the input. The nodes are held on ideal switches and 2.2 pF rather than through the sampler.
     - open at fast_hot, listed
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
