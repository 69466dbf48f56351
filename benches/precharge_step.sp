pre-charge core and dac, two pre-charges at vdd - 25 mV and two at vdd + 25 mV
.include benches/rectifier.inc
.include benches/precharge_core.inc

.param step=-25m
.param precharge_high={vdd}
.param bus_current=0
* The supply starts at its level, so the operating point holds a settled bias
* and the pre-charges need no wait. The startup bench covers the ramp.
xrect vdd 0 rectifier mean={vdd+step} ripple=0 tramp=1n initial={vdd+step}

* two pre-charges, the second judged after a 2.4 us hold
vcontrol control 0 pwl(0 0 1u 0 1.001u {precharge_high} 2.667u {precharge_high} 2.668u 0
+ 4.333u 0 4.334u {precharge_high} 6u {precharge_high} 6.001u 0)

* bench current into the bus to weigh its capacitance, off until the last run
ibus 0 vcap pulse(0 {bus_current} 1u 1n 1n 100n 2)
.csparam vref_c={vref}

* The row reads 0.1 mV on the held bus, and at the default reltol the detector's
* trip moved by up to 2 ns between netlists, about 0.3 LSB charge a ns. reltol
* 1e-4 holds the figure within 0.01 LSB charge of a run at a 0.4 ns step.
* vntol 1e-7 lets the operating point at slow_cold converge with that reltol.
.option klu reltol=1e-4 vntol=1e-7

.control
set num_threads=1
set xtrtol=7
save v(vcap) v(pre_done) v(precharge) v(pre_l) v(xdac.charged8) v(xdac.charged7) v(xdac.charged6) v(xdac.charged5)

tran 10n 8.6u 0 0.5n
meas tran start_low when v(precharge)=0.6 rise=2
meas tran done_low when v(pre_done)=0.6 rise=1 from=4.4u
meas tran phase_one_end when v(pre_l)=0.5 fall=1 from=$&start_low
meas tran v_phase_one find v(vcap) at=$&phase_one_end
set ratio_tc_low = $&v_phase_one

* each large bit's plate behind the bus as the bus crosses vref
meas tran trip_low when v(vcap)=$&vref_c rise=1 from=$&phase_one_end
meas tran plate8 find v(xdac.charged8) at=$&trip_low
meas tran plate7 find v(xdac.charged7) at=$&trip_low
meas tran plate6 find v(xdac.charged6) at=$&trip_low
meas tran plate5 find v(xdac.charged5) at=$&trip_low
let lags = vector(4)
let lags[0] = vref_c - plate8
let lags[1] = vref_c - plate7
let lags[2] = vref_c - plate6
let lags[3] = vref_c - plate5
let lag_low = vecmax(lags)*1e3
set lag_mv = $&lag_low
let read_low = done_low + 2.4u
meas tran v_low find v(vcap) at=$&read_low
set t_done_low_ns = $&done_low
set start_low_s = $&start_low
set v_low_v = $&v_low

alterparam step=25m
reset
tran 10n 8.6u 0 0.5n
meas tran done_high when v(pre_done)=0.6 rise=1 from=4.4u
let read_high = done_high + 2.4u
meas tran v_high find v(vcap) at=$&read_high
set v_high_v = $&v_high

* weigh the bus with 1 uA for 100 ns once the precharge pulses are off
alterparam step=0
alterparam precharge_high=0
alterparam bus_current=1u
reset
tran 10n 1.3u 0 0.5n
meas tran v_before find v(vcap) at=0.99u
meas tran v_after find v(vcap) at=1.2u

let cap_ff = 1e-6 * 101e-9 / (v_after - v_before) * 1e15
let q_low_fc = cap_ff * $v_low_v
let q_high_fc = cap_ff * $v_high_v
let dq_lsb = 2 * abs(q_high_fc - q_low_fc) / 1.953
let t_done_ns = ($t_done_low_ns - $start_low_s) * 1e9
echo "t_done_ns = $&t_done_ns"
echo "cap_ff = $&cap_ff"
echo "q_low_fc = $&q_low_fc"
echo "q_high_fc = $&q_high_fc"
echo "dq_lsb = $&dq_lsb"
echo "held_low_v = $v_low_v"
echo "held_high_v = $v_high_v"
echo "lag_mv = $lag_mv"

* phase one's share of the target charge at vdd - 25 mV, from the bus voltage when ichl stops
let ratio_tc = $ratio_tc_low / vref_c
echo "ratio_tc = $&ratio_tc"
rusage time
.endc
.end
