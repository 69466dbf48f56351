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

.subckt sampler vdd vss vinp vinn vcalp vcaln xp xn sample_signal sample_cal sample_cross sample_short

* drivers
xsignal_driver sample_signal signal signal_b vdd vss sampler_driver
xcal_driver sample_cal cal cal_b vdd vss sampler_driver
xcross_driver sample_cross cross cross_b vdd vss sampler_driver
xshort_driver sample_short short short_b vdd vss sampler_driver

* signal
xsignal_p vinp xp signal signal_b vdd vss sampler_gate
xsignal_n vinn xn signal signal_b vdd vss sampler_gate

* calibration level, straight and crossed
xcal_p vcalp xp cal cal_b vdd vss sampler_gate
xcal_n vcaln xn cal cal_b vdd vss sampler_gate
xcross_p vcaln xp cross cross_b vdd vss sampler_gate
xcross_n vcalp xn cross cross_b vdd vss sampler_gate

* trim short between the sampled nodes
xshort xp xn short short_b vdd vss sampler_gate

* sampling capacitors, 36.5 um square for 2.0 pF
xcs_p xp vss cap_cmim w=36.5u l=36.5u
xcs_n xn vss cap_cmim w=36.5u l=36.5u

* sampled node wire load
cwire_p xp vss 30f
cwire_n xn vss 30f
.ends
