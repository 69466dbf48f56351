.subckt detector vdd vss prec vcap vref idet cross

* enable
xprec_n prec_b prec vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xprec_p prec_b prec vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic inverter

* reference diode
* The diode takes the 200 nA in every phase, so the sink in the bias never falls out of
* saturation and its cascode does not kick the reference when the detector turns on.
xdiode idet idet vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ 200 nA at 0.2 uA/um, gm/id 24
xbias_on bias_p prec_b idet vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, vsg 0.6 V at the trough
xbias_off bias_p prec vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the mirror gates at vdd
* The diode is near 200 kohm, so without a filter idet lags 13.56 MHz ripple and the tail
* current at the trip depends on the ripple's phase. The filter also takes the kick of bias_p.
* Its top plate is on vdd, since with the kit model's series resistor on idet the operating
* point at slow_cold failed at two of three plate sizes.
xidet_filter vdd idet cap_cmim w=44u l=15u $ 1 pF, ripple on vsg a seventeenth

* first stage
xtail tail bias_p vdd vdd sg13_lv_pmos w=7.5u l=0.5u ng=15 as=1.5p ad=1.5p ps=14u pd=14u $ 1.5 uA, 7.5 times the diode
xtail_off tail prec_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ grounds the tail and well while off
xin_cap drive vcap tail tail sg13_lv_pmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ gm/id 22 at 0.15 uA/um, gain 300
xin_ref out1 vref tail tail sg13_lv_pmos w=5u l=1u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ gm/id 22 at 0.15 uA/um, gain 300
xcasc_d drive casc source_d vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/id 26, weak inversion
xcasc_o out1 casc source_o vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/id 26, weak inversion
xmirror_d source_d drive vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1.5 uA/um, vgs 0.29 V even at fast_hot
xmirror_o source_o drive vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1.5 uA/um, vgs 0.29 V even at fast_hot
xdrive_off drive prec_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the mirror at zero current
xhold1 out1 prec_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds not-crossed while off

* cascode bias, on in every phase so that the mirror nodes stay defined
xcasc_src casc idet vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 100 nA
xcasc_top casc casc casc_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ replica of the cascode at 0.2 uA/um
xcasc_bot casc_mid casc_mid vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror unit at 100 nA, with the replica above sets the mirror drains

* second stage, threshold set by the vgs of a ground-referenced nmos
xload out2 bias_p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u $ 400 nA
xgain out2 out1 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 2.7 uA/um, trips at 0.30 to 0.43 V
xhold2 out2 prec vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds not-crossed while off

* output, low whenever prec is low
xnor_p1 nor_mid out2 vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic nor
xnor_p2 cross prec_b nor_mid vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ logic nor
xnor_n1 cross out2 vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nor
xnor_n2 cross prec_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nor

* about 20 fF, so that the edge into the pretimer latch is seen by the step control
xcross_cap cross vss cap_cmim w=3.6u l=3.6u

.ends
