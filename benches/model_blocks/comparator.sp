comparator timing and kick, with the sampler ahead of it and the bias feeding its delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param common=0.55
.param vd=0
.param next=0
.param tracking=0
.param short=0
.param opening=5n
.param enable_high=600n
.csparam vdd_c={vdd}
.csparam opening_c={opening}
.csparam threshold_c=$THRESHOLD

* flat supply through the rectifier's source resistance
vsupply source 0 dc {vdd}
rsource source vdd 10
* rest of the converter on vdd, as in comparator_block
cother vdd 0 1p

* input through 1 kohm a side, moving from vd to next 40 ns after the sampler opens
vinp sourcep 0 pwl(0 {common + vd/2} {opening + 40n} {common + vd/2} {opening + 41n} {common + next/2})
vinn sourcen 0 pwl(0 {common - vd/2} {opening + 40n} {common - vd/2} {opening + 41n} {common - next/2})
rinp sourcep vinp 1k
rinn sourcen vinn 1k
vcal calibration 0 {common}
rcalp calibration vcalp 1k
rcaln calibration vcaln 1k

* sampler tracks from the operating point and opens as the comparator is enabled,
* or tracks throughout for the timing runs
vsample sample_signal 0 pwl(0 {vdd} {opening} {vdd} {opening + 1n} {tracking * vdd})
xsampler vdd 0 vinp vinn vcalp vcaln xp xn sample_signal 0 0 0 sampler

* logic inputs with 1 ns edges
ven en 0 pwl(0 0 {opening} 0 {opening + 1n} {vdd} {opening + enable_high} {vdd} {opening + enable_high + 1n} 0)
vtrim5 trim5 0 dc {vdd}
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0
vshort short_delay 0 dc {vdd*short}

xcomparator vdd 0 xp xn en trim5 trim4 trim3 trim2 trim1 trim0 icomp ready dec short_delay comparator

* bias with both pre-charge legs off, its output on a node held at vref
rpre_l pre_l 0 1k
rpre_s pre_s 0 1k
vbus bus 0 {vref}
rbus bus ich 1k
xbias vdd 0 pre_l pre_s ich idet itimer icomp 0 bias
xdetector_load idet idet vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xtimer_load itimer itimer vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u

* wire loads as in the analog top
cwire_xp xp 0 20f
cwire_xn xn 0 20f
cwire_icomp icomp 0 10f
cwire_ready ready 0 5f
cwire_dec dec 0 5f

.control
set num_threads=1
let half = vdd_c / 2
let count = 0
let short_stop = 350n
let kick_stop = 180n

* timing at code 32, the sampler tracking, first decision 0.25 mV below the
* threshold and the rest 0.25 mV above it, the long and then the short delay
alterparam tracking = 1
let below = threshold_c - 0.25e-3
let above = threshold_c + 0.25e-3
alterparam vd = $&below
alterparam next = $&above
foreach delay 0 1
  alterparam short = $delay
  reset
  if $delay = 0
    tran 0.2n 450n
  else
    tran 0.2n $&short_stop
  end
  meas tran enable_rise when v(en)=$&half rise=1
  meas tran ready1 when v(ready)=$&half rise=1 td=$&opening_c
  meas tran ready2 when v(ready)=$&half rise=2 td=$&opening_c
  meas tran ready3 when v(ready)=$&half rise=3 td=$&opening_c
  let after_first = ready1 + 3n
  let after_second = ready2 + 3n
  meas tran dec_first find v(dec) at=$&after_first
  meas tran dec_second find v(dec) at=$&after_second
  let decision_time = ready1 - enable_rise
  let cycle = ready3 - ready2
  let dec_first_level = dec_first / vdd_c
  let dec_second_level = dec_second / vdd_c
  echo "comparator_decision_time_$delay = $&decision_time"
  echo "comparator_cycle_$delay = $&cycle"
  echo "comparator_decisions_$delay = $&dec_first_level $&dec_second_level"

  * The short delay's third ready comes before the long delay's, and the kick
  * runs' second evaluation, at 0.4 V, starts before the short delay's second
  * ready, so those runs stop 5 ns past them.
  if $delay = 0
    let short_stop = ready3 + 5n
  else
    let kick_stop = ready2 + 5n
  end
end

* kickback kept on the held sampled nodes, read as the first evaluation starts
* and 1 ns before the second, at two inputs, with the short delay
alterparam tracking = 0
alterparam short = 1
foreach differential -0.4 0.4
  alterparam vd = $differential
  alterparam next = $differential
  reset
  tran 0.2n $&kick_stop
  meas tran clock1 when v(xcomparator.clock)=$&half rise=1 td=$&opening_c
  meas tran clock2 when v(xcomparator.clock)=$&half rise=2 td=$&opening_c
  let before = clock1 - 0.5n
  let later = clock2 - 1n
  meas tran before_p find v(xp) at=$&before
  meas tran before_n find v(xn) at=$&before
  meas tran later_p find v(xp) at=$&later
  meas tran later_n find v(xn) at=$&later
  let held = before_p - before_n
  let kept = (later_p - later_n) - held
  echo "comparator_kick_$&count = $&held $&kept"
  let count = count + 1
end
rusage time
.endc
.end
