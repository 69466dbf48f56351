* sampling switches, trim short and sampling capacitors

* transmission gate with its own driver
.subckt sampler_gate a b control vdd vss
* driver, sized for a 1 ns edge into the gate pair
xdrive1_n control_b control vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrive1_p control_b control vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive2_n gate control_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrive2_p gate control_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gate pair, about 1 kohm at mid swing at typical, gm/id near 10 with vgs 0.6
xpass_n a gate b vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpass_p a control_b b vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends

.subckt sampler vdd vss vinp vinn vcalp vcaln xp xn sample_signal sample_cal sample_cross sample_short

* signal
xsignal_p vinp xp sample_signal vdd vss sampler_gate
xsignal_n vinn xn sample_signal vdd vss sampler_gate

* calibration level, straight and crossed
xcal_p vcalp xp sample_cal vdd vss sampler_gate
xcal_n vcaln xn sample_cal vdd vss sampler_gate
xcross_p vcaln xp sample_cross vdd vss sampler_gate
xcross_n vcalp xn sample_cross vdd vss sampler_gate

* trim short between the sampled nodes
xshort xp xn sample_short vdd vss sampler_gate

* sampling capacitors, 36.5 um square for 2.0 pF
xcs_p xp vss cap_cmim w=36.5u l=36.5u
xcs_n xn vss cap_cmim w=36.5u l=36.5u

* sampled node wire load
cwire_p xp vss 30f
cwire_n xn vss 30f
.ends
