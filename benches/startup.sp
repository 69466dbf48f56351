bias start-up from a supply ramp
.include benches/rectifier.inc

xrect vdd 0 rectifier mean={vdd} fripple=134.2k tramp=10u

rpre_s vdd pre_s 1k
rpre_l pre_l 0 1k
vichs ich 0 {vref}
xdut vdd 0 pre_l pre_s ich idet itimer icomp 0 bias

* receivers' diode-connected loads
xdetector_load idet idet vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtimer_load itimer itimer vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomparator_load icomp icomp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
save vichs#branch

* The print step is a 745th of the 134.2 kHz ripple period, for the average below.
tran 10.00209n 40u 0 20n

let ichs = vichs#branch
let final = ichs[length(ichs)-1]
let ichs_na = final*1e9
let outside = abs(ichs - final) gt 0.1*abs(final)
let t_settle_us = vecmax(outside*time)*1e6

* A reference that never started ends near zero, where a 10% band means nothing,
* so such a run reports its whole length.
let started = abs(final) gt 10e-9
if started eq 0
  let t_settle_us = 40
end
echo "ichs_na = $&ichs_na"
echo "t_settle_us = $&t_settle_us"

* ripple period averaged on a grid of 745 steps a period, centred
linearize ichs
let samples = 745
let count = length(time)
let charge = integ(ichs)
let tail = charge[samples, count-1]
let head = charge[0, count-1-samples]
let average = (tail - head)/(time[samples] - time[0])
let centre = time[0, count-1-samples] + (time[samples] - time[0])/2
let last = average[length(average)-1]
let drift = abs(average - last) gt 1e-3*abs(last)
let t_settle_fine_us = vecmax(drift*centre)*1e6
if abs(last) lt 10e-9
  let t_settle_fine_us = 40
end

echo "t_settle_fine_us = $&t_settle_fine_us"
rusage totcputime
.endc
.end
