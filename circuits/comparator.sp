.subckt comparator vdd vss xp xn en trim5 trim4 trim3 trim2 trim1 trim0 icomp ready dec short_delay

* enable delay
* Hold the first evaluation a few ns behind en, because the sampler opens on the same clk edge.
* long channel, slow fall
xenable_n1 enable_b en vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* fast rise, en falls quickly
xenable_p1 enable_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* about 30 fF
xenable_cap enable_b vss cap_cmim w=4.5u l=4.5u
xenable_n2 enable enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xenable_p2 enable enable_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clock gate
xclock_na clock_b enable clock_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclock_nb clock_mid waiting vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclock_pa clock_b enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xclock_pb clock_b waiting vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* About 20 fF, there only for the simulator's step control. waiting crosses the
* gate slowly, and without the load clock_b flipped inside one 0.8 ns step at a
* ramp trip and stopped an adc_dc run at fast_hot.
xclock_b_cap clock_b vss cap_cmim w=3.6u l=3.6u
* about 0.5 ns into tail and reset gates
xclock_n clock clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclock_p clock clock_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair and tail
* long, lower evaluation current for noise and power
xtail tail clock vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* area for 1.6 mV pair sigma
xinput_p p xp tail vss sg13_lv_nmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
xinput_n q xn tail vss sg13_lv_nmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* integration capacitors
* Use gate capacitance here rather than cap_cmim so that the trim step, a ratio of MOS capacitances, keeps its size over the corners.
* about 130 fF for 90 uV noise
xintegrate_p vss p vss vss sg13_lv_nmos w=10u l=1.05u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xintegrate_q vss q vss vss sg13_lv_nmos w=10u l=1.05u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* latch
* The latch regenerates with a time constant of about 1 ns, longer than the
* converter benches' time step. A latch that regenerated within a step left
* Newton without a solution there, and the kit's compiled MOS models then
* stopped the run (see the note on whole-converter step events).
xcross_np latchp latchn p vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcross_nn latchn latchp q vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcross_pp latchp latchn vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xcross_pn latchn latchp vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* about 54 fF, there only for the simulator's step control
xlatch_cap_p latchp vss cap_cmim w=6u l=6u
xlatch_cap_n latchn vss cap_cmim w=6u l=6u

* reset
* recharges the integration node in about 1 ns
xreset_p p clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_q q clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_lp latchp clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_ln latchn clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim drivers, scaled with the bit so that every bit settles alike
* 32 times the bit 0 driver
xtrim_n5 drive5 trim5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
xtrim_p5 drive5 trim5 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u
* 16 times the bit 0 driver
xtrim_n4 drive4 trim4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
xtrim_p4 drive4 trim4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
* 8 times the bit 0 driver
xtrim_n3 drive3 trim3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xtrim_p3 drive3 trim3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 4 times the bit 0 driver
xtrim_n2 drive2 trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xtrim_p2 drive2 trim2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 2 times the bit 0 driver
xtrim_n1 drive1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtrim_p1 drive1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 1 times the bit 0 driver
xtrim_n0 drive0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xtrim_p0 drive0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim capacitors, on when the drive is low
* Size the unit for a 0.245 mV step at fast_hot, where the step is largest.
* 32 units
xtrim_cap_p5 drive5 p drive5 vss sg13_lv_nmos w=11.84u l=0.26u ng=32 as=2.361p ad=2.25p ps=25.34u pd=24u
* 16 units
xtrim_cap_p4 drive4 p drive4 vss sg13_lv_nmos w=5.92u l=0.26u ng=16 as=1.236p ad=1.125p ps=13.34u pd=12u
* 8 units
xtrim_cap_p3 drive3 p drive3 vss sg13_lv_nmos w=2.96u l=0.26u ng=8 as=0.6734p ad=0.5624p ps=7.34u pd=6u
* 4 units
xtrim_cap_p2 drive2 p drive2 vss sg13_lv_nmos w=1.48u l=0.26u ng=4 as=0.3922p ad=0.2812p ps=4.34u pd=3u
* 2 units
xtrim_cap_p1 drive1 p drive1 vss sg13_lv_nmos w=0.74u l=0.26u ng=2 as=0.2516p ad=0.1406p ps=2.84u pd=1.5u
* 1 unit
xtrim_cap_p0 drive0 p drive0 vss sg13_lv_nmos w=0.37u l=0.26u as=0.1258p ad=0.1258p ps=1.42u pd=1.42u

* matching capacitors on q, fixed at code 32
* as the bit 5 driver
xfixed_n fixed_on vdd vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
* as bits 4 to 0 together
xfixed_p fixed_off vss vdd vdd sg13_lv_pmos w=9.3u l=0.13u ng=4 as=2.466p ad=1.767p ps=16.28u pd=10.98u
* 32 units
xtrim_cap_q5 fixed_on q fixed_on vss sg13_lv_nmos w=11.84u l=0.26u ng=32 as=2.361p ad=2.25p ps=25.34u pd=24u
* 31 units
xtrim_cap_q4 fixed_off q fixed_off vss sg13_lv_nmos w=11.47u l=0.26u ng=31 as=2.235p ad=2.235p ps=23.92u pd=23.92u

* output latch, dec high when latchp falls
xdec_na dec latchp dec_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_nb dec_mid dec_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_pa dec latchp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_pb dec dec_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_b_na dec_b latchn dec_b_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_b_nb dec_b_mid dec vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_b_pa dec_b latchn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdec_b_pb dec_b dec vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* About 20 fF on each side, so that the output latch flips over about 1 ns and
* not inside one time step of the converter benches.
xdec_cap dec vss cap_cmim w=3.6u l=3.6u
xdec_b_cap dec_b vss cap_cmim w=3.6u l=3.6u

* decision detect
xvalid_na valid latchp valid_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvalid_nb valid_mid latchn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvalid_pa valid latchp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvalid_pb valid latchn vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ready
* ready is made to trail dec by more than 1 ns, because a bridge that sees both cross within one time step
* gives the logic a race. On small residues dec can still settle after ready, by an amount that depends on
* the residue, and no run bounds it.
* slow fall
xready_n1 ready_b valid vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* about 30 fF, so that ready follows dec's slower edge
xready_cap ready_b vss cap_cmim w=4.5u l=4.5u
xready_p1 ready_b valid vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xready_n2 ready ready_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xready_p2 ready ready_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* settling delay
* The mirror runs all the time and the reset switch takes its current, so that the ramp is never left floating.
* l for mirror accuracy
xmirror_diode icomp icomp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmirror_out ramp icomp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 1 ns reset
xramp_reset ramp ready_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delay capacitors, linear
* The two halves together give the long delay, which the decisions after bits 5
* to 2 keep, since those bits settle slowest at slow_cold. For the decisions after
* bits 8 to 6, 1, 0 and the half bit the long half's bottom plate is tied to the
* ramp, which takes it out of the ramp and leaves no node floating. Half the
* capacitance gives about 0.72 of the long delay.
xramp_cap ramp vss cap_cmim w=2.5u l=2.5u
xramp_long ramp long_plate cap_cmim w=2.5u l=2.5u
xlong_ground long_plate short_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* passes only the plate's parasitic charge
xlong_bypass long_plate short ramp vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* short delay driver, l 0.5u for edges near 1 ns
xshort_b_n short_b short_delay vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshort_b_p short_b short_delay vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xshort_n short short_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xshort_p short short_b vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Load waiting with about 38 fF, so that its fall is slow and carries enough
* charge for the step control to shorten the step before the clock gate flips.
* The ramp outruns the 13.56 MHz ripple on the inverter's threshold (about 14
* mV/ns against 1 mV/ns), so it crosses once without the keeper that it had.
xwaiting_cap waiting vss cap_cmim w=5u l=5u
* long to limit crowbar on the slow ramp
xdetect_n waiting ramp vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdetect_p waiting ramp vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends
