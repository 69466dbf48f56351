* charge-sharing dac: nine split floating bits, a half bit, bus reset and drivers

* switches of one bit
* charged plate on the bus and empty plate grounded until the bit connects
.subckt dac_switches charged empty vcap xp xn bus pos pos_b neg neg_b vdd vss
+ wbus=0.3u wdummy=0.15u wcharged=0.3u wempty=0.15u wpmos=0.15u
* bus switch
xbus charged bus vcap vss sg13_lv_nmos w={wbus} l=0.13u as={wbus*0.34u} ad={wbus*0.34u} ps={2*wbus+0.68u} pd={2*wbus+0.68u}
* The dummies take back from the bus the charge that the bus switch leaves on it,
* so the bits still waiting keep their charge. Only one of pos and neg rises, so
* each is half the bus switch.
xdummy_pos vcap pos vcap vss sg13_lv_nmos w={wdummy} l=0.13u as={wdummy*0.34u} ad={wdummy*0.34u} ps={2*wdummy+0.68u} pd={2*wdummy+0.68u}
xdummy_neg vcap neg vcap vss sg13_lv_nmos w={wdummy} l=0.13u as={wdummy*0.34u} ad={wdummy*0.34u} ps={2*wdummy+0.68u} pd={2*wdummy+0.68u}
* stacked ground switch, a single nmos at zero gate drive leaks at fast_hot
xground_top empty bus ground_mid vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xground_bottom ground_mid bus vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* positive connection, charged plate to xp and empty plate to xn
* The charged plate only meets the lower sampled node, so an nmos serves alone
* and no pmos drain couples the supply onto a held plate. It still has to pass
* 0.55 V with 0.5 V of gate drive at slow_cold, so it is wide. The empty-side
* stack has the same gate area, so the two channels take equal charge from xp
* and xn as the bit connects, whatever the supply.
xpos_charged charged pos xp vss sg13_lv_nmos w={wcharged} l=0.13u as={wcharged*0.34u} ad={wcharged*0.34u} ps={2*wcharged+0.68u} pd={2*wcharged+0.68u}
xpos_empty_top empty pos pos_mid vss sg13_lv_nmos w={wempty} l=0.13u as={wempty*0.34u} ad={wempty*0.34u} ps={2*wempty+0.68u} pd={2*wempty+0.68u}
xpos_empty_bottom pos_mid pos xn vss sg13_lv_nmos w={wempty} l=0.13u as={wempty*0.34u} ad={wempty*0.34u} ps={2*wempty+0.68u} pd={2*wempty+0.68u}
xpos_empty_p empty pos_b xn vdd sg13_lv_pmos w={wpmos} l=0.13u as={wpmos*0.34u} ad={wpmos*0.34u} ps={2*wpmos+0.68u} pd={2*wpmos+0.68u}

* negative connection, charged plate to xn and empty plate to xp
xneg_charged charged neg xn vss sg13_lv_nmos w={wcharged} l=0.13u as={wcharged*0.34u} ad={wcharged*0.34u} ps={2*wcharged+0.68u} pd={2*wcharged+0.68u}
xneg_empty_top empty neg neg_mid vss sg13_lv_nmos w={wempty} l=0.13u as={wempty*0.34u} ad={wempty*0.34u} ps={2*wempty+0.68u} pd={2*wempty+0.68u}
xneg_empty_bottom neg_mid neg xp vss sg13_lv_nmos w={wempty} l=0.13u as={wempty*0.34u} ad={wempty*0.34u} ps={2*wempty+0.68u} pd={2*wempty+0.68u}
xneg_empty_p empty neg_b xp vdd sg13_lv_pmos w={wpmos} l=0.13u as={wpmos*0.34u} ad={wpmos*0.34u} ps={2*wpmos+0.68u} pd={2*wpmos+0.68u}
.ends

* bit driver
* The bus gate falls with the connect input but rises only after both connect
* gates are low, so the bus and ground switches are open whenever a plate meets
* xp or xn. l 0.5u keeps the small bits' edges near 0.5 ns, and the output stage
* grows with the connect switches that it drives.
.subckt dac_driver positive negative bus pos pos_b neg neg_b rail vdd vss wdrive=0.15u ldrive=0.5u
xbus_n1 bus positive vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbus_n2 bus negative vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbus_p1 bus pos bus_mid vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xbus_p2 bus_mid neg rail vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* positive gates, l 1u on the first stage so that pos rises after bus falls
xposb_n pos_b positive vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xposb_p pos_b positive vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpos_n pos pos_b vss vss sg13_lv_nmos w={wdrive} l={ldrive} as={wdrive*0.34u} ad={wdrive*0.34u} ps={2*wdrive+0.68u} pd={2*wdrive+0.68u}
xpos_p pos pos_b vdd vdd sg13_lv_pmos w={2*wdrive} l={ldrive} as={wdrive*0.68u} ad={wdrive*0.68u} ps={4*wdrive+0.68u} pd={4*wdrive+0.68u}

* negative gates
xnegb_n neg_b negative vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnegb_p neg_b negative vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xneg_n neg neg_b vss vss sg13_lv_nmos w={wdrive} l={ldrive} as={wdrive*0.34u} ad={wdrive*0.34u} ps={2*wdrive+0.68u} pd={2*wdrive+0.68u}
xneg_p neg neg_b vdd vdd sg13_lv_pmos w={2*wdrive} l={ldrive} as={wdrive*0.68u} ad={wdrive*0.68u} ps={4*wdrive+0.68u} pd={4*wdrive+0.68u}
.ends

.subckt dac vdd vss vcap xp xn precharge start
+ positive8 positive7 positive6 positive5 positive4 positive3 positive2 positive1 positive0 positive_half
+ negative8 negative7 negative6 negative5 negative4 negative3 negative2 negative1 negative0 negative_half

* bus gate rail
* The bus switches' channels tie the held plates to their gates, about 0.9% of the bus,
* so the bus gates are pulled up from this rail, which follows vdd within a few hundred ns
* but not at 13.56 MHz. It carries only the gates' charge.
xrail_resistor vdd rail vss rppd w=0.5u l=50u b=7 $ 206 kohm at typ
xrail_filter vss rail cap_cmim w=26u l=26u $ 1 pF, 210 ns, ripple on the gates an eighteenth

* drivers
xdrive8 positive8 negative8 bus8 pos8 posb8 neg8 negb8 rail vdd vss dac_driver wdrive=0.5u ldrive=0.13u
xdrive7 positive7 negative7 bus7 pos7 posb7 neg7 negb7 rail vdd vss dac_driver wdrive=0.3u ldrive=0.13u
xdrive6 positive6 negative6 bus6 pos6 posb6 neg6 negb6 rail vdd vss dac_driver wdrive=0.15u ldrive=0.13u
xdrive5 positive5 negative5 bus5 pos5 posb5 neg5 negb5 rail vdd vss dac_driver
xdrive4 positive4 negative4 bus4 pos4 posb4 neg4 negb4 rail vdd vss dac_driver
xdrive3 positive3 negative3 bus3 pos3 posb3 neg3 negb3 rail vdd vss dac_driver
xdrive2 positive2 negative2 bus2 pos2 posb2 neg2 negb2 rail vdd vss dac_driver
xdrive1 positive1 negative1 bus1 pos1 posb1 neg1 negb1 rail vdd vss dac_driver
xdrive0 positive0 negative0 bus0 pos0 posb0 neg0 negb0 rail vdd vss dac_driver
xdriveh positive_half negative_half bush posh posbh negh negbh rail vdd vss dac_driver

* floating bits
* One instance a half bit, with the area and perimeter of its 1.29 um units
* (2.70 fF each) so that it keeps their capacitance and mismatch. The unit is
* 1.29 um rather than 1.25 um to hold the span above 1.01 with the parasitics on
* xp and xn. Half b is drawn with the plates the other way round and wired
* crosswise, so the charged and empty nodes see equal plate parasitics and one
* switch set serves both halves. The connect switches scale with the bit down to
* bit 3 so that each bit settles within 100 ns at slow_cold. Bits 4 to 0 are
* trimmed by up to 0.15 units, net of their switches' diffusion and injection,
* so that the steps stay binary.
* The bus switches of bits 8 to 6 are 8, 4 and 2 times the minimum. Each passes
* vref with its gate at vdd, so at slow_cold it is tens of kohm, and while IchS
* runs its plate lags the bus by its share of IchS times that resistance, a lag
* that follows vdd. Their dummies scale with them. The wider switches left bits
* 8, 7 and 6 light against the bits below them by about the same at every corner,
* so these bits hold 1.15, 0.55 and 0.2 units more, set from the carry errors
* that dac_steps measured without them.
xcap8a charged8 empty8 cap_cmim w=331.0772u l=0.6463u
xcap8b empty8 charged8 cap_cmim w=331.0772u l=0.6463u
xsw8 charged8 empty8 vcap xp xn bus8 pos8 posb8 neg8 negb8 vdd vss dac_switches wbus=2.4u wdummy=1.2u wcharged=24u wempty=12u wpmos=6u
xcap7a charged7 empty7 cap_cmim w=165.1820u l=0.6475u
xcap7b empty7 charged7 cap_cmim w=165.1820u l=0.6475u
xsw7 charged7 empty7 vcap xp xn bus7 pos7 posb7 neg7 negb7 vdd vss dac_switches wbus=1.2u wdummy=0.6u wcharged=12u wempty=6u wpmos=3u
xcap6a charged6 empty6 cap_cmim w=82.1679u l=0.6501u
xcap6b empty6 charged6 cap_cmim w=82.1679u l=0.6501u
xsw6 charged6 empty6 vcap xp xn bus6 pos6 posb6 neg6 negb6 vdd vss dac_switches wbus=0.6u wdummy=0.3u wcharged=6u wempty=3u wpmos=1.5u
xcap5a charged5 empty5 cap_cmim w=40.6246u l=0.6554u
xcap5b empty5 charged5 cap_cmim w=40.6246u l=0.6554u
xsw5 charged5 empty5 vcap xp xn bus5 pos5 posb5 neg5 negb5 vdd vss dac_switches wcharged=3u wempty=1.5u wpmos=0.75u
xcap4a charged4 empty4 cap_cmim w=19.9916u l=0.6665u
xcap4b empty4 charged4 cap_cmim w=19.9916u l=0.6665u
xsw4 charged4 empty4 vcap xp xn bus4 pos4 posb4 neg4 negb4 vdd vss dac_switches wcharged=1.5u wempty=0.75u wpmos=0.4u
xcap3a charged3 empty3 cap_cmim w=9.6987u l=0.691u
xcap3b empty3 charged3 cap_cmim w=9.6987u l=0.691u
xsw3 charged3 empty3 vcap xp xn bus3 pos3 posb3 neg3 negb3 vdd vss dac_switches wcharged=0.8u wempty=0.4u wpmos=0.2u
xcap2a charged2 empty2 cap_cmim w=4.4136u l=0.7554u
xcap2b empty2 charged2 cap_cmim w=4.4136u l=0.7554u
xsw2 charged2 empty2 vcap xp xn bus2 pos2 posb2 neg2 negb2 vdd vss dac_switches wcharged=0.4u wempty=0.2u wpmos=0.15u
xcap1a charged1 empty1 cap_cmim w=1.2605u l=1.2605u
xcap1b empty1 charged1 cap_cmim w=1.2605u l=1.2605u
xsw1 charged1 empty1 vcap xp xn bus1 pos1 posb1 neg1 negb1 vdd vss dac_switches
xcap0 charged0 empty0 cap_cmim w=1.1896u l=1.1896u
xsw0 charged0 empty0 vcap xp xn bus0 pos0 posb0 neg0 negb0 vdd vss dac_switches

* half bit, two grounded units, one charged and one empty
* The charged unit is larger than a unit. It lands on a node above vref and
* gives part of its charge back, which cancels what the switches add to the bit.
xcaph_charged chargedh vss cap_cmim w=1.6367u l=1.6367u
xcaph_empty emptyh vss cap_cmim w=1.14u l=1.14u
xswh chargedh emptyh vcap xp xn bush posh posbh negh negbh vdd vss dac_switches wbus=0.15u

* bottom plate to substrate, about 2% of the plate, wire load
cbottom8_charged charged8 vss 6.9f
cbottom8_empty empty8 vss 6.9f
cbottom7_charged charged7 vss 3.5f
cbottom7_empty empty7 vss 3.5f
cbottom6_charged charged6 vss 1.7f
cbottom6_empty empty6 vss 1.7f
cbottom5_charged charged5 vss 0.9f
cbottom5_empty empty5 vss 0.9f
cbottom4_charged charged4 vss 0.4f
cbottom4_empty empty4 vss 0.4f
* bus wire load
cbus vcap vss 20f

* reset one-shot, grounds the bus for about 40 ns after precharge rises
xpre_n precharge_b precharge vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xpre_p precharge_b precharge vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* three slow stages, l 4u into 30 fF, about 13 ns each at typical
xslow1_n slow1 precharge_b vss vss sg13_lv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xslow1_p slow1 precharge_b vdd vdd sg13_lv_pmos w=0.6u l=4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xslow1_c slow1 vss cap_cmim w=4.4u l=4.4u
xslow2_n slow2 slow1 vss vss sg13_lv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xslow2_p slow2 slow1 vdd vdd sg13_lv_pmos w=0.6u l=4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xslow2_c slow2 vss cap_cmim w=4.4u l=4.4u
xslow3_n slow3 slow2 vss vss sg13_lv_nmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xslow3_p slow3 slow2 vdd vdd sg13_lv_pmos w=0.6u l=4u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xslow3_c slow3 vss cap_cmim w=4.4u l=4.4u

* start, precharge and its delayed copy
xstart_p1 start_b precharge vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xstart_p2 start_b slow3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xstart_n1 start_b precharge start_mid vss sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xstart_n2 start_mid slow3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
* l 0.5u for a 0.5 ns edge into the pretimer
xstart_inv_n start start_b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xstart_inv_p start start_b vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* reset, precharge and not its delayed copy
xreset_p1 reset precharge_b reset_mid vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xreset_p2 reset_mid slow3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xreset_n1 reset precharge_b vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xreset_n2 reset slow3 vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* stacked bus reset, a time constant of about 5 ns on the 1.4 pF at slow_cold
* At 0.3u a side it left the bus at 50 mV after the 38 ns window at slow_cold,
* and each pre-charge then started from that charge. The stack stays, because
* it halves the leakage off the held bus at fast_hot (213 pA at 0.4 V).
xclear_top vcap reset clear_mid vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xclear_bottom clear_mid reset vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
.ends
