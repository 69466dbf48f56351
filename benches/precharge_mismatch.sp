pre-charge core and dac on a flat supply, phase one and pre_done over mismatch samples
.include benches/rectifier.inc
.include benches/precharge_core.inc

* no ripple, since its trough only lowers the supply further
xrect vdd 0 rectifier mean={vdd} ripple=0 tramp=1n initial={vdd}

* The second pre-charge is judged and is held on for 3 us, so that a slow one still
* ends and its own time is read rather than the falling edge at 1.667 us.
vcontrol control 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.867u {vdd} 1.868u 0
+ 3.533u 0 3.534u {vdd} 6.533u {vdd} 6.534u 0)

.csparam vref_c={vref}
.option klu

.control
set num_threads=1
set xtrtol=7
save v(pre_done) v(precharge) v(pre_l) v(vcap)
tran 10n 6.6u 0 0.5n

meas tran edge when v(precharge)=0.6 rise=2
meas tran done when v(pre_done)=0.6 rise=1 from=$&edge
let t_done_ns = (done - edge) * 1e9
echo "t_done_ns = $&t_done_ns"

* phase one's share of the target charge, from the bus voltage when ichl stops
meas tran phase_one_end when v(pre_l)=0.5 fall=1 from=$&edge
meas tran v_phase_one find v(vcap) at=$&phase_one_end
let ratio_tc = v_phase_one / vref_c
echo "ratio_tc = $&ratio_tc"
let tc_ns = (phase_one_end - edge) * 1e9
echo "tc_ns = $&tc_ns"
rusage time
.endc
.end
