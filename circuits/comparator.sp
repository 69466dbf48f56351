.subckt comparator vdd vss xp xn en trim5 trim4 trim3 trim2 trim1 trim0 icomp ready dec

* enable driver
* inverter, minimum
xenable_n1 enable_b en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pmos twice nmos
xenable_p1 enable_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* inverter, minimum
xenable_n2 enable enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pmos twice nmos
xenable_p2 enable enable_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clock gate
* nand stack, doubled
xclock_na clock_b enable clock_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* nand stack, doubled
xclock_nb clock_mid hold vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* nand pull-up
xclock_pa clock_b enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* nand pull-up
xclock_pb clock_b hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* drives tail and reset gates, about 15 fF
xclock_n clock clock_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives tail and reset gates, about 15 fF
xclock_p clock clock_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair and tail
* sets about 100 uA in evaluation
xtail tail clock vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gm/id 10 at 50 uA, area for 1.6 mV pair sigma
xinput_p p xp tail vss sg13_lv_nmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
* gm/id 10 at 50 uA, area for 1.6 mV pair sigma
xinput_n q xn tail vss sg13_lv_nmos w=24u l=0.5u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* integration capacitors
* Use gate capacitance here rather than cap_cmim so that the trim step, a ratio of MOS capacitances, keeps its size over the corners.
* about 130 fF for 90 uV noise
xintegrate_p vss p vss vss sg13_lv_nmos w=10u l=1.05u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* about 130 fF for 90 uV noise
xintegrate_q vss q vss vss sg13_lv_nmos w=10u l=1.05u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* latch
* regeneration gm
xcross_np latchp latchn p vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* regeneration gm
xcross_nn latchn latchp q vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* regeneration gm
xcross_pp latchp latchn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* regeneration gm
xcross_pn latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset
* recharges the integration node in under 1 ns
xreset_p p clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* recharges the integration node in under 1 ns
xreset_q q clock vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* latch node reset
xreset_lp latchp clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* latch node reset
xreset_ln latchn clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim drivers, scaled with the bit so that every bit settles alike
* 32 times the bit 0 driver
xtrim_n5 drive5 trim5 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
* pmos twice nmos
xtrim_p5 drive5 trim5 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u
* 16 times the bit 0 driver
xtrim_n4 drive4 trim4 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
* pmos twice nmos
xtrim_p4 drive4 trim4 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
* 8 times the bit 0 driver
xtrim_n3 drive3 trim3 vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* pmos twice nmos
xtrim_p3 drive3 trim3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* 4 times the bit 0 driver
xtrim_n2 drive2 trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* pmos twice nmos
xtrim_p2 drive2 trim2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 2 times the bit 0 driver
xtrim_n1 drive1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pmos twice nmos
xtrim_p1 drive1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 1 times the bit 0 driver
xtrim_n0 drive0 trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pmos twice nmos
xtrim_p0 drive0 trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* matching drivers on q, fixed at code 32
* as the trim driver
xdummy_n5 fixed5 vdd vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u
* as the trim driver
xdummy_p5 fixed5 vdd vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 as=2.544p ad=1.824p ps=16.52u pd=11.12u
* as the trim driver
xdummy_n4 fixed4 vss vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
* as the trim driver
xdummy_p4 fixed4 vss vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u
* as the trim driver
xdummy_n3 fixed3 vss vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as the trim driver
xdummy_p3 fixed3 vss vdd vdd sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
* as the trim driver
xdummy_n2 fixed2 vss vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* as the trim driver
xdummy_p2 fixed2 vss vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* as the trim driver
xdummy_n1 fixed1 vss vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* as the trim driver
xdummy_p1 fixed1 vss vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* as the trim driver
xdummy_n0 fixed0 vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* as the trim driver
xdummy_p0 fixed0 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim capacitors, on when the drive is low
* 32 units
xtrim_cap_p5 drive5 p drive5 vss sg13_lv_nmos w=9.6u l=0.26u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u
* 16 units
xtrim_cap_p4 drive4 p drive4 vss sg13_lv_nmos w=4.8u l=0.26u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
* 8 units
xtrim_cap_p3 drive3 p drive3 vss sg13_lv_nmos w=2.4u l=0.26u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
* 4 units
xtrim_cap_p2 drive2 p drive2 vss sg13_lv_nmos w=1.2u l=0.26u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
* 2 units
xtrim_cap_p1 drive1 p drive1 vss sg13_lv_nmos w=0.6u l=0.26u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
* 1 units
xtrim_cap_p0 drive0 p drive0 vss sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* matching capacitors on q
* 32 units
xtrim_cap_q5 fixed5 q fixed5 vss sg13_lv_nmos w=9.6u l=0.26u ng=32 as=1.914p ad=1.824p ps=22.96u pd=21.76u
* 16 units
xtrim_cap_q4 fixed4 q fixed4 vss sg13_lv_nmos w=4.8u l=0.26u ng=16 as=1.002p ad=0.912p ps=12.08u pd=10.88u
* 8 units
xtrim_cap_q3 fixed3 q fixed3 vss sg13_lv_nmos w=2.4u l=0.26u ng=8 as=0.546p ad=0.456p ps=6.64u pd=5.44u
* 4 units
xtrim_cap_q2 fixed2 q fixed2 vss sg13_lv_nmos w=1.2u l=0.26u ng=4 as=0.318p ad=0.228p ps=3.92u pd=2.72u
* 2 units
xtrim_cap_q1 fixed1 q fixed1 vss sg13_lv_nmos w=0.6u l=0.26u ng=2 as=0.204p ad=0.114p ps=2.56u pd=1.36u
* 1 units
xtrim_cap_q0 fixed0 q fixed0 vss sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffers, equal load on both latch nodes
* equal load both sides
xbuffer_np set latchp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* equal load both sides
xbuffer_pp set latchp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* equal load both sides
xbuffer_nn clear latchn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* equal load both sides
xbuffer_pn clear latchn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* decision detect
* nor, minimum
xvalid_na valid_b set vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* nor, minimum
xvalid_nb valid_b clear vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* nor stack, doubled
xvalid_pa valid_mid set vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* nor stack, doubled
xvalid_pb valid_b clear valid_mid vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* output latch
* nor latch, minimum
xhold_na keep_b set vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* nor latch, minimum
xhold_nb keep_b keep vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* nor stack, doubled
xhold_pa keep_b_mid set vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* nor stack, doubled
xhold_pb keep_b keep keep_b_mid vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* nor latch, minimum
xstate_na keep clear vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* nor latch, minimum
xstate_nb keep keep_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* nor stack, doubled
xstate_pa keep_mid clear vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* nor stack, doubled
xstate_pb keep keep_b keep_mid vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* output driver
xdec_n dec keep_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output driver
xdec_p dec keep_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ready delay
* slow inverter, dec settles first
xlate_n1 late valid_b vss vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* slow inverter, dec settles first
xlate_p1 late valid_b vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* inverter, minimum
xready_n1 ready_b late vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pmos twice nmos
xready_p1 ready_b late vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* output driver
xready_n2 ready ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output driver
xready_p2 ready ready_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* settling delay
* gm/id 17 at 200 nA, l for mirror accuracy
xmirror_diode icomp icomp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* copies icomp
xmirror_out source icomp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* switch
xramp_switch ramp ready_b source vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fast reset
xramp_reset ramp ready_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* delay capacitor, inverted over the ramp
xramp_cap vdd ramp vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long to limit crowbar on the slow ramp
xdetect_n hold_raw ramp vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* long to limit crowbar on the slow ramp
xdetect_p hold_raw ramp vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* inverter, minimum
xhold_n1 hold_x hold_raw vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pmos twice nmos
xhold_p1 hold_x hold_raw vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* inverter, minimum
xhold_n2 hold hold_x vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* pmos twice nmos
xhold_p2 hold hold_x vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends
