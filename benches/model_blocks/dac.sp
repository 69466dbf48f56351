dac bit steps, supply sensitivity, input gain and sampled capacitance, with the sampler ahead and the comparator as load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param common=0.55
.param differential=0
.param step=0
.param weigh=0
.param first=500n
.param early=150n
.param late=250n
.csparam vdd_c={vdd}
.csparam vref_c={vref}
.csparam first_c={first}
.csparam early_c={early}
.csparam late_c={late}

* flat supply through the rectifier's source resistance, stepped by step 50 ns
* after the bus is left holding its charge and held to the end
vsupply source 0 pwl(0 {vdd} 50n {vdd} 60n {vdd + step})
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

* bench current across the sampled nodes, 55 fC just after sampling, to weigh them
iweigh xn xp pwl(0 0 260n 0 261n {5u * weigh} 271n {5u * weigh} 272n 0)

* dac, its bus left at vref by the operating point with every bit on it
* The bus has no other path, as after the detector's trip.
xdac vdd 0 vcap xp xn 0 start
+ positive8 positive7 positive6 positive5 positive4 positive3 positive2 positive1 positive0 positive_half
+ negative8 negative7 negative6 negative5 negative4 negative3 negative2 negative1 negative0 negative_half dac
.ic v(vcap)={vref}

* bits from bit 8 to the half bit, bit 8 positive and the rest negative, which walks
* the residue down from 256 LSB at zero input, so each charged plate meets the lower node
* At slow_cold bits 3 and 1 moved by 0.03 to 0.05 LSB between 150 and 250 ns apart,
* while bits 8 to 4 moved by under 0.01 LSB, so bits 3 to the half bit wait longer.
vpositive8 positive8 0 pwl(0 0 {first} 0 {first + 1n} {vdd})
vnegative7 negative7 0 pwl(0 0 {first + early} 0 {first + early + 1n} {vdd})
vnegative6 negative6 0 pwl(0 0 {first + 2*early} 0 {first + 2*early + 1n} {vdd})
vnegative5 negative5 0 pwl(0 0 {first + 3*early} 0 {first + 3*early + 1n} {vdd})
vnegative4 negative4 0 pwl(0 0 {first + 4*early} 0 {first + 4*early + 1n} {vdd})
vnegative3 negative3 0 pwl(0 0 {first + 5*early} 0 {first + 5*early + 1n} {vdd})
vnegative2 negative2 0 pwl(0 0 {first + 5*early + late} 0 {first + 5*early + late + 1n} {vdd})
vnegative1 negative1 0 pwl(0 0 {first + 5*early + 2*late} 0 {first + 5*early + 2*late + 1n} {vdd})
vnegative0 negative0 0 pwl(0 0 {first + 5*early + 3*late} 0 {first + 5*early + 3*late + 1n} {vdd})
vnegative_half negative_half 0 pwl(0 0 {first + 5*early + 4*late} 0 {first + 5*early + 4*late + 1n} {vdd})
vnegative8 negative8 0 0
vpositive7 positive7 0 0
vpositive6 positive6 0 0
vpositive5 positive5 0 0
vpositive4 positive4 0 0
vpositive3 positive3 0 0
vpositive2 positive2 0 0
vpositive1 positive1 0 0
vpositive0 positive0 0 0
vpositive_half positive_half 0 0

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

* A bit step of 1 LSB is 0.45 mV on each sampled node, so this runs with gear and tighter tolerances, as dac_steps does.
* Without chgtol 1e-16, or with trap, the residue after the half bit moved by 17 and 44 uV.
.option klu method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
set numdgt=12
save v(xp) v(xn) v(vcap)

* Vectors made before the first analysis live in the constant plot, so every
* value that a loop carries across analyses is made here.
let j = 0
let reads = vector(11)
while j < 11
  if j < 6
    let reads[j] = first_c + j * early_c - 2n
  else
    let reads[j] = first_c + 5 * early_c + (j - 5) * late_c - 2n
  end
  let j = j + 1
end

* Three conversions with the same bits: run 0 at zero input, run 1 at -20 mV,
* which with run 0 gives the attenuation of each connection, and run 2 at zero
* input with the supply 25 mV up from 50 ns, between the bus's trip and bit 8.
* Run 1 also weighs the sampled nodes.
* Keep run 1's input small. At -0.25 V its residue stayed near -256 LSB, and
* at slow_cold the small bits' charged plates could not reach the high side.
foreach run 0 1 2
  if $run = 0
    alterparam differential = 0
    alterparam weigh = 0
    alterparam step = 0
  end
  if $run = 1
    alterparam differential = -20m
    alterparam weigh = 1
    alterparam step = 0
  end
  if $run = 2
    alterparam differential = 0
    alterparam weigh = 0
    alterparam step = 25m
  end
  reset
  let stop = reads[10] + 3n
  tran 10n $&stop 0 2n
  let vd = v(xp) - v(xn)

  * held after sampling, then weighed, then drooping until bit 8
  meas tran sampled find vd at=258n
  meas tran weighed find vd at=280n
  let dac_{$run}_sampled = sampled
  let dac_{$run}_weighed = weighed
  print dac_{$run}_sampled dac_{$run}_weighed

  * difference and bus just before each connection and at the end
  let j = 0
  while j < 11
    let at = reads[j]
    meas tran difference find vd at=$&at
    meas tran bus find v(vcap) at=$&at
    let dac_{$run}_difference_$&j = difference
    let dac_{$run}_bus_$&j = bus
    print dac_{$run}_difference_$&j dac_{$run}_bus_$&j
    if $run = 0
      let dac_time_$&j = at
      print dac_time_$&j
    end
    let j = j + 1
  end
end
rusage time
.endc
.end
