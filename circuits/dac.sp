* charge-sharing dac: nine split floating bits, a half bit, bus reset and drivers

* unit arrays, one kit instance a unit so that each unit draws its own mismatch
.subckt dac_units1 plus minus
* 1.25 um square, 2.54 fF, the span unit
xunit plus minus cap_cmim w=1.25u l=1.25u
.ends

.subckt dac_units2 plus minus
xa plus minus dac_units1
xb plus minus dac_units1
.ends

.subckt dac_units4 plus minus
xa plus minus dac_units2
xb plus minus dac_units2
.ends

.subckt dac_units8 plus minus
xa plus minus dac_units4
xb plus minus dac_units4
.ends

.subckt dac_units16 plus minus
xa plus minus dac_units8
xb plus minus dac_units8
.ends

.subckt dac_units32 plus minus
xa plus minus dac_units16
xb plus minus dac_units16
.ends

.subckt dac_units64 plus minus
xa plus minus dac_units32
xb plus minus dac_units32
.ends

.subckt dac_units128 plus minus
xa plus minus dac_units64
xb plus minus dac_units64
.ends

* switches of one floating half bit
* charged plate on the bus and the other plate grounded until the bit connects
.subckt dac_switches charged empty vcap xp xn bus pos pos_b neg neg_b vdd vss
* bus switch, its source sits at 0.4 V and its gate at 0 V once connected
xbus charged bus vcap vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* stacked ground switch, a single nmos at zero gate drive leaks at fast_hot
xground_top empty bus stack vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xground_bottom stack bus vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* positive connection, charged plate to xp
xpos_charged_n charged pos xp vss sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xpos_charged_p charged pos_b xp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xpos_empty_n empty pos xn vss sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xpos_empty_p empty pos_b xn vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u

* negative connection, charged plate to xn
xneg_charged_n charged neg xn vss sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xneg_charged_p charged neg_b xn vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xneg_empty_n empty neg xp vss sg13_lv_nmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xneg_empty_p empty neg_b xp vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
.ends

* bit driver
* the bus switch opens one stage ahead of the transmission gates, and the two may
* overlap as a bit disconnects because the bus is reset right after that
.subckt dac_driver positive negative bus pos pos_b neg neg_b vdd vss
* bus while neither connection is asked for
xbus_n1 bus positive vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbus_n2 bus negative vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbus_p1 bus positive bus_mid vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xbus_p2 bus_mid negative vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u

* positive gates, l 0.5u on the first stage for the non-overlap
xposb_n pos_b positive vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xposb_p pos_b positive vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xpos_n pos pos_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpos_p pos pos_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* negative gates
xnegb_n neg_b negative vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xnegb_p neg_b negative vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xneg_n neg neg_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xneg_p neg neg_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt dac vdd vss vcap xp xn precharge start
+ positive8 positive7 positive6 positive5 positive4 positive3 positive2 positive1 positive0 positive_half
+ negative8 negative7 negative6 negative5 negative4 negative3 negative2 negative1 negative0 negative_half

* drivers
xdrive8 positive8 negative8 bus8 pos8 posb8 neg8 negb8 vdd vss dac_driver
xdrive7 positive7 negative7 bus7 pos7 posb7 neg7 negb7 vdd vss dac_driver
xdrive6 positive6 negative6 bus6 pos6 posb6 neg6 negb6 vdd vss dac_driver
xdrive5 positive5 negative5 bus5 pos5 posb5 neg5 negb5 vdd vss dac_driver
xdrive4 positive4 negative4 bus4 pos4 posb4 neg4 negb4 vdd vss dac_driver
xdrive3 positive3 negative3 bus3 pos3 posb3 neg3 negb3 vdd vss dac_driver
xdrive2 positive2 negative2 bus2 pos2 posb2 neg2 negb2 vdd vss dac_driver
xdrive1 positive1 negative1 bus1 pos1 posb1 neg1 negb1 vdd vss dac_driver
xdrive0 positive0 negative0 bus0 pos0 posb0 neg0 negb0 vdd vss dac_driver
xdriveh positive_half negative_half bush posh posbh negh negbh vdd vss dac_driver

* floating bits, a and b halves drawn with opposite plate orientation,
* so half b charges its bottom plate and xp and xn see equal plate parasitics
xcap8a top8a bottom8a dac_units128
xcap8b top8b bottom8b dac_units128
xsw8a top8a bottom8a vcap xp xn bus8 pos8 posb8 neg8 negb8 vdd vss dac_switches
xsw8b bottom8b top8b vcap xp xn bus8 pos8 posb8 neg8 negb8 vdd vss dac_switches
xcap7a top7a bottom7a dac_units64
xcap7b top7b bottom7b dac_units64
xsw7a top7a bottom7a vcap xp xn bus7 pos7 posb7 neg7 negb7 vdd vss dac_switches
xsw7b bottom7b top7b vcap xp xn bus7 pos7 posb7 neg7 negb7 vdd vss dac_switches
xcap6a top6a bottom6a dac_units32
xcap6b top6b bottom6b dac_units32
xsw6a top6a bottom6a vcap xp xn bus6 pos6 posb6 neg6 negb6 vdd vss dac_switches
xsw6b bottom6b top6b vcap xp xn bus6 pos6 posb6 neg6 negb6 vdd vss dac_switches
xcap5a top5a bottom5a dac_units16
xcap5b top5b bottom5b dac_units16
xsw5a top5a bottom5a vcap xp xn bus5 pos5 posb5 neg5 negb5 vdd vss dac_switches
xsw5b bottom5b top5b vcap xp xn bus5 pos5 posb5 neg5 negb5 vdd vss dac_switches
xcap4a top4a bottom4a dac_units8
xcap4b top4b bottom4b dac_units8
xsw4a top4a bottom4a vcap xp xn bus4 pos4 posb4 neg4 negb4 vdd vss dac_switches
xsw4b bottom4b top4b vcap xp xn bus4 pos4 posb4 neg4 negb4 vdd vss dac_switches
xcap3a top3a bottom3a dac_units4
xcap3b top3b bottom3b dac_units4
xsw3a top3a bottom3a vcap xp xn bus3 pos3 posb3 neg3 negb3 vdd vss dac_switches
xsw3b bottom3b top3b vcap xp xn bus3 pos3 posb3 neg3 negb3 vdd vss dac_switches
xcap2a top2a bottom2a dac_units2
xcap2b top2b bottom2b dac_units2
xsw2a top2a bottom2a vcap xp xn bus2 pos2 posb2 neg2 negb2 vdd vss dac_switches
xsw2b bottom2b top2b vcap xp xn bus2 pos2 posb2 neg2 negb2 vdd vss dac_switches
xcap1a top1a bottom1a dac_units1
xcap1b top1b bottom1b dac_units1
xsw1a top1a bottom1a vcap xp xn bus1 pos1 posb1 neg1 negb1 vdd vss dac_switches
xsw1b bottom1b top1b vcap xp xn bus1 pos1 posb1 neg1 negb1 vdd vss dac_switches
xcap0 top0 bottom0 dac_units1
xsw0 top0 bottom0 vcap xp xn bus0 pos0 posb0 neg0 negb0 vdd vss dac_switches

* half bit, two grounded units, one charged and one empty
xcaph_charged toph_charged vss dac_units1
xcaph_empty toph_empty vss dac_units1
xswh toph_charged toph_empty vcap xp xn bush posh posbh negh negbh vdd vss dac_switches

* bottom plate to substrate, about 2% of the plate, wire load
cbottom8a bottom8a vss 6.5f
cbottom8b bottom8b vss 6.5f
cbottom7a bottom7a vss 3.3f
cbottom7b bottom7b vss 3.3f
cbottom6a bottom6a vss 1.6f
cbottom6b bottom6b vss 1.6f
cbottom5a bottom5a vss 0.8f
cbottom5b bottom5b vss 0.8f
cbottom4a bottom4a vss 0.4f
cbottom4b bottom4b vss 0.4f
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
xstart_inv_n start start_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xstart_inv_p start start_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* reset, precharge and not its delayed copy
xreset_p1 reset precharge_b reset_mid vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xreset_p2 reset_mid slow3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.41p ad=0.41p ps=3.08u pd=3.08u
xreset_n1 reset precharge_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xreset_n2 reset slow3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* stacked bus reset, 1.3 pF to ground in about 5 ns
xclear_top vcap reset clear_mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclear_bottom clear_mid reset vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
