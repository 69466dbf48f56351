.subckt pretimer vdd vss pre_go cross vref itimer ramp prec pre_l pre_s pre_done precharge

* run latch, cleared while precharge is high and pre_go still low
* The latch holds through the low half of clk, so pre_done is a flag that only an
* accepted crossing sets and only the bus reset at the next pre-charge clears.
xend_p1 ended_b clear_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xend_p2 ended_b set_run vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xend_n1 ended_b clear_b end_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xend_n2 end_mid set_run vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_p1 set_run accept_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_p2 set_run ended_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_n1 set_run accept_b set_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xset_n2 set_mid ended_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clear window, precharge high and pre_go low
xgo_n pre_go_b pre_go vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgo_p pre_go_b pre_go vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_p1 clear_b precharge vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_p2 clear_b pre_go_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_n1 clear_b precharge clear_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_n2 clear_mid pre_go_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* prec and pre_done
xprec_p1 prec_b pre_go vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xprec_p2 prec_b ended_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xprec_n1 prec_b pre_go prec_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xprec_n2 prec_mid ended_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xprec_n prec prec_b vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both blocks
xprec_p prec prec_b vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both blocks
xdone_n pre_done ended_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xdone_p pre_done ended_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter

* crossing accepted only after blanking
xacc_p1 accept_b cross vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xacc_p2 accept_b blank_ok vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xacc_n1 accept_b cross acc_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xacc_n2 acc_mid blank_ok vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand

* blanking ramp, latched by its keeper because the bias stops after phase one
xblank_src blank bias_p vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 100 nA
xblank_cap blank vss cap_cmim w=1.5u l=1.5u
xblank_rst blank prec_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears the ramp while prec is low
xblank_inv_n blank_b blank vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved, the ramp crosses its threshold slowly
xblank_inv_p blank_b blank vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved, the ramp crosses its threshold slowly
xkeeper blank blank_b vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, loses to the reset switch
xblank_ok_n blank_ok blank_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xblank_ok_p blank_ok blank_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter

* phase latch, set when the timer ramp reaches vref
xtc_p1 tc_b prec vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xtc_p2 tc_b tc_set vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xtc_n1 tc_b prec tc_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xtc_n2 tc_mid tc_set vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xtcs_p1 tc_set trip_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved, trip_b is slow
xtcs_p2 tc_set tc_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xtcs_n1 tc_set trip_b tcs_mid vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ starved, trip_b is slow
xtcs_n2 tcs_mid tc_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xtc_inv_n tc tc_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xtc_inv_p tc tc_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter

* phase one drives pre_l, phase two pre_s, one gate apart
xp1_p1 phase1_b prec vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xp1_p2 phase1_b tc_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xp1_n1 phase1_b prec p1_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xp1_n2 p1_mid tc_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xpre_l_n pre_l phase1_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xpre_l_p pre_l phase1_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xp2_p1 phase2_b prec vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xp2_p2 phase2_b tc vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xp2_n1 phase2_b prec p2_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xp2_n2 p2_mid tc vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic nand
xpre_s_n pre_s phase2_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter
xpre_s_p pre_s phase2_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic inverter

* timer bias from itimer, on during phase one only
* The diode takes the 200 nA in every phase, so the sink in the bias stays in saturation.
xdiode itimer itimer vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ 200 nA at 0.2 uA/um, gm/id 24
xbias_on bias_p phase1_b itimer vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xbias_off bias_p pre_l vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parks the mirror gates at vdd

* timer ramp, charged by the bias's copy of ichl, so tc = c x vref / i
xramp_cap ramp vss cap_cmim w=13.3u l=13.3u $ phase one to about 0.83 of the target charge
xramp_rst ramp phase1_b vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the ramp outside phase one

* ramp comparator
xctail_off ctail phase1_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ grounds the tail and well while off
xctail ctail bias_p vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u $ 200 nA
xcin_ramp cdrive ramp ctail ctail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/id 27 at 0.05 uA/um
xcin_ref cout1 vref ctail ctail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gm/id 27 at 0.05 uA/um
xcmirror_d cdrive cdrive vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.1 uA/um
xcmirror_o cout1 cdrive vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.1 uA/um
xcdrive_off cdrive phase1_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the mirror at zero current
xchold1 cout1 phase1_b vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds not-tripped while off
xcload trip_b bias_p vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 100 nA
xcgain trip_b cout1 vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 0.67 uA/um
xchold2 trip_b pre_l vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds not-tripped while off

* latch and trip loads
* About 20 fF on each latch node and on trip_b, so that a flip takes a few ns
* and carries enough charge for the step control of the converter benches to
* shorten the step. Flips inside one 0.8 ns step stopped whole-converter runs.
xset_run_cap set_run vss cap_cmim w=3.6u l=3.6u
xended_b_cap ended_b vss cap_cmim w=3.6u l=3.6u
xtc_b_cap tc_b vss cap_cmim w=3.6u l=3.6u
xtc_set_cap tc_set vss cap_cmim w=3.6u l=3.6u
xaccept_b_cap accept_b vss cap_cmim w=3.6u l=3.6u
xtrip_b_cap trip_b vss cap_cmim w=3.6u l=3.6u
xpre_go_b_cap pre_go_b vss cap_cmim w=3.6u l=3.6u
xclear_b_cap clear_b vss cap_cmim w=3.6u l=3.6u

.ends
