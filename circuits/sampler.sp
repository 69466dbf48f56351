* sampling switches, trim short and sampling capacitors

* driver of one sampler control, shared by the gates of both sides
.subckt sampler_driver control gate gate_b vdd vss
* about 1 ns edges into two gate pairs
xfirst_n gate_b control vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfirst_p gate_b control vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecond_n gate gate_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecond_p gate gate_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

* transmission gate
.subckt sampler_gate a b gate gate_b vdd vss
* about 1 kohm at mid swing at typical, gm/id near 10 with vgs 0.6
xpass_n a gate b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpass_p a gate_b b vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends

* transmission gate with its nmos bootstrapped
* While the gate is off the capacitor charges to vdd between top and ground and
* the boosted gate is held at ground. While it tracks the capacitor sits between
* the input and the boosted gate, so the nmos keeps about 0.93 vdd of gate drive
* whatever the input, and no oxide sees more than vdd once the nodes have settled.
.subckt sampler_boosted_gate a b gate gate_b vdd vss
* with the pmos about 0.28 kohm at slow_cold and the ripple trough over the swing
xpass_n a boosted b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* unboosted, helps at the top of the swing
xpass_p a gate_b b vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* bootstrap capacitor, about 150 fF, some 13 times the boosted node
* Put the top plate on the boosted side, where its parasitic would cost drive.
xboost top bottom cap_cmim w=10u l=10u

* top to vdd while off, recharges in a few ns
* Its well sits on top, the highest node, so no junction opens as top rises.
xcharge top boosted vdd top sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bottom to ground while off
* Keep it weak and slow, so that the boosted gate is down before the bottom
* plate pulls on the input through xinput.
xground bottom gate_b vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* bottom to the input while tracking, settles the bottom plate in a few ns
xinput a boosted bottom vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* top to the boosted gate while tracking
* Keep it weak, so that the release below pulls the boosted gate down at once
* and takes little charge from the capacitor while they overlap.
xconnect boosted follow top top sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gate of xconnect, at the input while tracking and at vdd while off, small load
xfollow_n follow gate bottom vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfollow_p follow gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* boosted gate to ground while off, under 1 ns against xconnect
* The upper device has its gate at vdd, so that neither sees the boosted level
* across its oxide.
xrelease_top boosted vdd release vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrelease_bottom release gate_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends

.subckt sampler vdd vss vinp vinn vcalp vcaln xp xn sample_signal sample_cal sample_cross sample_short

* drivers
xsignal_driver sample_signal signal signal_b vdd vss sampler_driver
xcal_driver sample_cal cal cal_b vdd vss sampler_driver
xcross_driver sample_cross cross cross_b vdd vss sampler_driver
xshort_driver sample_short short short_b vdd vss sampler_driver

* signal
xsignal_p vinp xp signal signal_b vdd vss sampler_boosted_gate
xsignal_n vinn xn signal signal_b vdd vss sampler_boosted_gate

* calibration level, straight and crossed
xcal_p vcalp xp cal cal_b vdd vss sampler_boosted_gate
xcal_n vcaln xn cal cal_b vdd vss sampler_boosted_gate
xcross_p vcaln xp cross cross_b vdd vss sampler_boosted_gate
xcross_n vcalp xn cross cross_b vdd vss sampler_boosted_gate

* trim short between the sampled nodes, unboosted since both ends sit at the common mode
xshort xp xn short short_b vdd vss sampler_gate

* sampling capacitors, 36.5 um square for 2.0 pF
xcs_p xp vss cap_cmim w=36.5u l=36.5u
xcs_n xn vss cap_cmim w=36.5u l=36.5u

* sampled node wire load
cwire_p xp vss 30f
cwire_n xn vss 30f
.ends
