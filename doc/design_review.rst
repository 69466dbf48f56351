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
     - The logic test checks that a planted offset of 5.3 steps is trimmed to within one step. The whole-converter benches run the trim on transistors but have not completed a run yet, and the mismatch rows and the model's DNL with offset are pending.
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
     - The controller waits 8 clk periods and discards one conversion. The bias settles to 0.1% at 14 to 16 us.
     - startup prints t_settle_fine_us (14.1 to 16.2 us over the corners). The whole-converter benches start from the 10 us supply ramp but have not completed a run yet.
     - partly covered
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
     - The README gives the measured rate (about 2.9 CPU minutes a period) and the CI time of .ci/run. The whole-converter benches are far over the plan's minutes and run outside CI.
     - still open
   * - 8
     - The span bound ignored the sampling parasitics, so codes near both ends were lost.
     - minor
     - The unit is sized for a span between 1.01 and 1.12, counting the parasitics.
     - adc_dc prints span at each corner, and its outer levels sit at 0.499 V (second review, case 3). It has not completed a run yet.
     - pending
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
     - The logic test has the late pre_done and slow comparator cases. adc_dc forces one late pre-charge (vref held high for a period) and prints recovery_error_lsb, but has not completed a run yet.
     - partly covered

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
     - adc_dc at every corner, which has not completed a run yet.
     - still open, listed under dc_levels
