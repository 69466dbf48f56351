pre-charge core and dac at the low supply with its ripple trough on the pre-charge
.include benches/rectifier.inc
.include benches/precharge_core.inc

* supply at its level from the operating point, as in precharge_step
xrect vdd 0 rectifier mean={vdd} fripple={fripple} tramp=1n initial={vdd}

* the second of two pre-charges starts 0.5 us before a ripple trough
.param start={(floor(4.5u*fripple) + 0.75)/fripple - 0.5u}
.param first={start - 3.333333333u}
vcontrol control 0 pwl(0 0 {first} 0 {first + 1n} {vdd} {first + 1.667u} {vdd} {first + 1.668u} 0
+ {start} 0 {start + 1n} {vdd} {start + 1.667u} {vdd} {start + 1.668u} 0)

.csparam vref_c={vref}
.csparam stop_c={start + 2.1u}
.option klu

.control
set num_threads=1
set xtrtol=7
save v(pre_done) v(precharge) v(pre_l) v(pre_s) v(vcap) v(vdd)
tran 10n $&stop_c 0 0.5n

* waveform for the datasheet plot
wrdata precharge_wave.txt v(vcap) v(pre_l) v(pre_s) v(precharge) v(vdd)
meas tran edge when v(precharge)=0.6 rise=2
meas tran done when v(pre_done)=0.6 rise=1 from=$&edge
let t_done_ns = (done - edge) * 1e9
echo "t_done_ns = $&t_done_ns"

* phase one's share of the target charge, from the bus voltage when ichl stops
meas tran phase_one_end when v(pre_l)=0.5 fall=1 from=$&edge
meas tran v_phase_one find v(vcap) at=$&phase_one_end
let ratio_tc = v_phase_one / vref_c
echo "ratio_tc = $&ratio_tc"
rusage time
.endc
.end
