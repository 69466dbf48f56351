sampled node droop over 1 us with every bit waiting, at 0.49 V, with the comparator as load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param common=0.55
.param differential=0.49
.csparam vdd_c={vdd}

* flat supply through the rectifier's source resistance
vsupply source 0 dc {vdd}
rsource source vdd 10
cother vdd 0 1p

* input through 1 kohm a side
vinp sourcep 0 {common + differential/2}
vinn sourcen 0 {common - differential/2}
rinp sourcep vinp 1k
rinn sourcen vinn 1k
vcal calibration 0 {common}
rcalp calibration vcalp 1k
rcaln calibration vcaln 1k

* sampler tracks at the operating point, holds once so that its bootstrap
* capacitors charge, tracks again and samples at 250 ns
vsample sample_signal 0 pwl(0 {vdd} 20n {vdd} 21n 0 100n 0 101n {vdd} 250n {vdd} 251n 0)
xsampler vdd 0 vinp vinn vcalp vcaln xp xn sample_signal 0 0 0 sampler

* dac with every bit waiting on the bus, left at vref by the operating point as after the trip
xdac vdd 0 vcap xp xn 0 start
+ positive8 positive7 positive6 positive5 positive4 positive3 positive2 positive1 positive0 positive_half
+ negative8 negative7 negative6 negative5 negative4 negative3 negative2 negative1 negative0 negative_half dac
.ic v(vcap)={vref}

* every bit waiting through the hold
vpositive8 positive8 0 0
vpositive7 positive7 0 0
vpositive6 positive6 0 0
vpositive5 positive5 0 0
vpositive4 positive4 0 0
vpositive3 positive3 0 0
vpositive2 positive2 0 0
vpositive1 positive1 0 0
vpositive0 positive0 0 0
vpositive_half positive_half 0 0
vnegative8 negative8 0 0
vnegative7 negative7 0 0
vnegative6 negative6 0 0
vnegative5 negative5 0 0
vnegative4 negative4 0 0
vnegative3 negative3 0 0
vnegative2 negative2 0 0
vnegative1 negative1 0 0
vnegative0 negative0 0 0
vnegative_half negative_half 0 0

* comparator at rest, trim at mid code
xcomparator vdd 0 xp xn 0 vdd 0 0 0 0 0 icomp ready dec 0 comparator

* bias and detector on the bus, both off as after the trip
rpre_l pre_l 0 1k
rpre_s pre_s 0 1k
rprec prec 0 1k
vreference reference 0 {vref}
rreference reference vref_in 1k
xbias vdd 0 pre_l pre_s vcap idet itimer icomp 0 bias
xdetector vdd 0 prec vcap vref_in idet cross detector
xtimer_load itimer itimer vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* wire loads as in the analog top
cwire_xp xp 0 20f
cwire_xn xn 0 20f
cwire_vcap vcap 0 15f
cwire_start start 0 5f
cwire_icomp icomp 0 10f
cwire_ready ready 0 5f
cwire_dec dec 0 5f
cwire_cross cross 0 3f

* the tolerances of the dac deck, whose held difference this is
.option klu method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
set numdgt=12
save v(xp) v(xn)
tran 10n 1.27u 0 2n
let vd = v(xp) - v(xn)
meas tran sampled find vd at=260n
meas tran late find vd at=1.26u
let droop_sampled = sampled
let droop_late = late
print droop_sampled droop_late
rusage time
.endc
.end
