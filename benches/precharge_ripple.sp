pre-charge core and dac at the low supply with its ripple trough on the pre-charge
.include benches/rectifier.inc
.include benches/precharge_core.inc

xrect vdd 0 rectifier mean={vdd} fripple={fripple} tramp=1n

* the second of two pre-charges starts 0.5 us before a ripple trough
.param start={(floor(20u*fripple) + 1.75)/fripple - 0.5u}
.param first={start - 3.333333333u}
vprecharge precharge 0 pwl(0 0 {first} 0 {first + 1n} {vdd} {first + 1.667u} {vdd} {first + 1.668u} 0
+ {start} 0 {start + 1n} {vdd} {start + 1.667u} {vdd} {start + 1.668u} 0)

.option method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(pre_done) v(precharge)
tran 10n 29.5u
meas tran edge when v(precharge)=0.6 rise=2
meas tran done when v(pre_done)=0.6 rise=1 from=$&edge
let t_done_ns = (done - edge) * 1e9
echo "t_done_ns = $&t_done_ns"
rusage totcputime
.endc
.end
