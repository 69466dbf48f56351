detector and pretimer, two pre-charges back to back, an abort and a supply step
.include benches/rectifier.inc

* bias block stand-in, currents per corner picked by the corner supply
.param dv=0
.param ripple_amp=50m
.param itimer_value={vdd < 1.1 ? 180n : (vdd > 1.3 ? 250n : 200n)}
.param ichl_value={5*itimer_value}
.param iramp_value={ichl_value/4}
.param ichs_value={vdd < 1.1 ? 300n : (vdd > 1.3 ? 415n : 330n)}
.param half={vdd/2}
.param period=3.33333u
.param start=0.1u
.param high_end={start+1.62667u}
.param cdac=1.35p
.param cap_corner={vdd < 1.1 ? 1.1 : (vdd > 1.3 ? 0.9 : 1)}
.csparam cap_corner_c={cap_corner}
.csparam ichl_c={ichl_value}
.csparam ichs_c={ichs_value}
.csparam cdac_c={cdac}
.csparam vref_c={vref}
.csparam vdd_c={vdd}
.csparam half_c={vdd/2}
.csparam second_c={start+period-10n}
.csparam third_c={start+2*period-10n}
.csparam abort_after_c={start+2*period+600n}
.csparam end_c={high_end+period}
.csparam period_from_c={start+period-40n}
.csparam period_to_c={start+2*period-40n}
.csparam off_from_c={high_end+period+200n}
.csparam off_to_c={start+2*period-100n}

* supply, one meter a block
xrect supply 0 rectifier mean={vdd+dv} ripple={ripple_amp} fripple=134.2k tramp=1n
vdet_meter supply vdd_det 0
vpt_meter supply vdd_pt 0

* the rail without any capacitance stalls the solver at the trip, so it carries its estimated wire load
crail supply 0 50f

* reference and sinks
vref_source vref_source 0 {vref}
rref vref_source vref 1k
bidet idet 0 i={itimer_value*(1-exp(-max(v(idet),0)/0.05))}
bitimer itimer 0 i={itimer_value*(1-exp(-max(v(itimer),0)/0.05))}

* pre-charge currents switched by the enables
bichl 0 vcap i={ichl_value*0.5*(1+tanh((v(pre_l)-{half})/0.03))}
bichs 0 vcap i={ichs_value*0.5*(1+tanh((v(pre_s)-{half})/0.03))}
biramp 0 iramp i={iramp_value*0.5*(1+tanh((v(pre_l)-{half})/0.03))}

* dac and its reset, 40 ns before each pre_go rise
cdac vcap 0 {cdac}
sreset vcap 0 reset_control 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e13
vreset reset_control 0 pwl(0 1 {start-1n} 1 {start} 0
+ {start+period-41n} 0 {start+period-40n} 1 {start+period-1n} 1 {start+period} 0
+ {start+2*period-41n} 0 {start+2*period-40n} 1 {start+2*period-1n} 1 {start+2*period} 0)

* pre_go from the logic, the third pre-charge is aborted 300 ns after its start
vgo go_source 0 pwl(0 0 {start} 0 {start+1n} {vdd} {high_end} {vdd} {high_end+1n} 0
+ {start+period} 0 {start+period+1n} {vdd} {high_end+period} {vdd} {high_end+period+1n} 0
+ {start+2*period} 0 {start+2*period+1n} {vdd} {start+2*period+300n} {vdd} {start+2*period+301n} 0)
rgo go_source pre_go 1k

* precharge from the logic, 40 ns ahead of pre_go, clears pre_done in that window
vprecharge precharge 0 pwl(0 0 {start-41n} 0 {start-40n} {vdd} {high_end} {vdd} {high_end+1n} 0
+ {start+period-41n} 0 {start+period-40n} {vdd} {high_end+period} {vdd} {high_end+period+1n} 0
+ {start+2*period-41n} 0 {start+2*period-40n} {vdd} {start+2*period+300n} {vdd} {start+2*period+301n} 0)

xdetector vdd_det 0 prec vcap vref idet cross detector
xpretimer vdd_pt 0 pre_go cross vref itimer iramp prec pre_l pre_s pre_done precharge pretimer

.control
set num_threads=1
save v(pre_go) v(pre_done) v(pre_l) v(pre_s) v(vcap) v(cross) v(prec) v(supply) i(vdet_meter) i(vpt_meter)
tran 0.1n 7.2u 0 0.3n

* second pre-charge
meas tran go_rise when v(pre_go)=$&half_c rise=1 td=$&second_c
meas tran done_rise when v(pre_done)=$&half_c rise=1 td=$&second_c
meas tran l_rise when v(pre_l)=$&half_c rise=1 td=$&second_c
meas tran l_fall when v(pre_l)=$&half_c fall=1 td=$&second_c
meas tran s_rise when v(pre_s)=$&half_c rise=1 td=$&second_c
meas tran s_fall when v(pre_s)=$&half_c fall=1 td=$&second_c
meas tran vcap_cross when v(vcap)=$&vref_c rise=1 td=$&second_c
meas tran cross_rise when v(cross)=$&half_c rise=1 td=$&second_c
meas tran vcap_end find v(vcap) at=$&end_c

* abort
meas tran abort_fall when v(pre_go)=$&half_c fall=1 td=$&third_c
* an aborted pre-charge ends prec and leaves pre_done low
meas tran abort_end when v(prec)=$&half_c fall=1 td=$&third_c
meas tran abort_flag max v(pre_done) from=$&third_c to=$&abort_after_c
meas tran abort_l_fall when v(pre_l)=$&half_c fall=1 td=$&third_c

* supply current, second period, on during phase two and off in the conversion half
let on_from = s_rise + 50e-9
let on_to = vcap_cross - 20e-9
let p1_from = l_rise + 100e-9
let p1_to = l_fall - 20e-9
meas tran idet_avg avg i(vdet_meter) from=$&period_from_c to=$&period_to_c
meas tran ipt_avg avg i(vpt_meter) from=$&period_from_c to=$&period_to_c
meas tran idet_on avg i(vdet_meter) from=$&on_from to=$&on_to
meas tran ipt_phase2 avg i(vpt_meter) from=$&on_from to=$&on_to
meas tran ipt_phase1 avg i(vpt_meter) from=$&p1_from to=$&p1_to
meas tran idet_off avg i(vdet_meter) from=$&off_from_c to=$&off_to_c
meas tran ipt_off avg i(vpt_meter) from=$&off_from_c to=$&off_to_c

let t_done_ns = (done_rise - go_rise)*1e9
let tc_ns = (l_fall - l_rise)*1e9
let td_ns = (cross_rise - vcap_cross)*1e9
let overshoot_fc = ichs_c*(cross_rise - vcap_cross)*1e15
let overshoot_to_off_fc = ichs_c*(s_fall - vcap_cross)*1e15
let q_final_fc = cdac_c*vcap_end*1e15
let ratio_tc = ichl_c*(l_fall - l_rise)/(cdac_c*vref_c)
let ratio_tc_dac = ratio_tc/cap_corner_c
let phase_gap_ns = (s_rise - l_fall)*1e9
let abort_ns = (abort_end - abort_fall)*1e9
let abort_flag_v = abort_flag
let idet_avg_na = idet_avg*1e9
let idet_on_na = idet_on*1e9
let idet_off_na = idet_off*1e9
let ipt_avg_na = ipt_avg*1e9
let ipt_phase1_na = ipt_phase1*1e9
let ipt_phase2_na = ipt_phase2*1e9
let ipt_off_na = ipt_off*1e9
let pdet_uw = idet_avg*vdd_c*1e6
let ppt_uw = ipt_avg*vdd_c*1e6
echo "t_done_ns = $&t_done_ns"
echo "tc_ns = $&tc_ns"
echo "td_ns = $&td_ns"
echo "overshoot_fc = $&overshoot_fc"
echo "q_final_fc = $&q_final_fc"
echo "overshoot_to_off_fc = $&overshoot_to_off_fc"
echo "ratio_tc = $&ratio_tc"
echo "ratio_tc_dac = $&ratio_tc_dac"
echo "phase_gap_ns = $&phase_gap_ns"
echo "abort_ns = $&abort_ns"
echo "abort_pre_done_v = $&abort_flag_v"
echo "idet_avg_na = $&idet_avg_na"
echo "idet_on_na = $&idet_on_na"
echo "idet_off_na = $&idet_off_na"
echo "ipt_avg_na = $&ipt_avg_na"
echo "ipt_phase1_na = $&ipt_phase1_na"
echo "ipt_phase2_na = $&ipt_phase2_na"
echo "ipt_off_na = $&ipt_off_na"
echo "pdet_uw = $&pdet_uw"
echo "ppt_uw = $&ppt_uw"

* supply step, flat supply 25 mV below and above the corner mean
alterparam ripple_amp=1u
alterparam dv=-0.025
reset
tran 0.1n 5.2u 0 0.3n
meas tran low_go when v(pre_go)=$&half_c rise=1 td=$&second_c
meas tran low_done when v(pre_done)=$&half_c rise=1 td=$&second_c
meas tran low_vcap_cross when v(vcap)=$&vref_c rise=1 td=$&second_c
meas tran low_cross when v(cross)=$&half_c rise=1 td=$&second_c
meas tran low_end find v(vcap) at=$&end_c
let t_done_low_ns = (low_done - low_go)*1e9
let td_low_ns = (low_cross - low_vcap_cross)*1e9
echo "t_done_low_ns = $&t_done_low_ns"
echo "td_low_ns = $&td_low_ns"
set td_low = $&td_low_ns
let low_end_uv = (low_end - vref_c)*1e6
set end_low_uv = $&low_end_uv
alterparam dv=0.025
reset
tran 0.1n 5.2u 0 0.3n
meas tran high_vcap_cross when v(vcap)=$&vref_c rise=1 td=$&second_c
meas tran high_cross when v(cross)=$&half_c rise=1 td=$&second_c
meas tran high_end find v(vcap) at=$&end_c
let td_high_ns = (high_cross - high_vcap_cross)*1e9
let dtd_pct = 100*(td_high_ns - $td_low)/$td_low
let dq_fc = cdac_c*((high_end - vref_c)*1e6 - $end_low_uv)*1e9
let dq_overshoot_fc = ichs_c*(td_high_ns - $td_low)*1e6
let trip_shift_mv = (dq_fc - dq_overshoot_fc)/cdac_c*1e-12
echo "td_high_ns = $&td_high_ns"
echo "dtd_pct = $&dtd_pct"
echo "dq_fc = $&dq_fc"
echo "dq_overshoot_fc = $&dq_overshoot_fc"
echo "trip_shift_mv = $&trip_shift_mv"
.endc
.end
