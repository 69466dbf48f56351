sampled node droop through the sampler over one conversion

.include benches/rectifier.inc

.param common=0.55
.param differential=0
.param later=0
.param ripple_amp=0
.param reference={vdd < 1.1 ? 150n : (vdd > 1.3 ? 260n : 200n)}
.param opening=300n
.param hold=1.4u
.csparam settled={opening+10n}
.csparam finish={opening+10n+hold}
.option klu

* supply at its level from the start
* The operating point then holds the stack midpoints at their leakage balance.
* From a 1 ns ramp they start near 0.3 V and take about 1 us to fall at fast_hot,
* which hides a fifth of the droop.
xrect vdd 0 rectifier mean={vdd} ripple={ripple_amp} fripple=134.2k tramp=1n initial={vdd}

* rest of the converter on vdd
* The analog top loads vdd with about 1.2 pF (ac run at typ), so give the bench 1 pF of it.
cother vdd 0 1p

* input through 1 kohm a side
* The input moves from differential to later over 100 ns just after the sampler
* opens, which bounds what a signal can put across the open signal switches.
vinp sourcep 0 pwl(0 {common + differential/2} {opening + 10n} {common + differential/2} {opening + 110n} {common + later/2})
vinn sourcen 0 pwl(0 {common - differential/2} {opening + 10n} {common - differential/2} {opening + 110n} {common - later/2})
rinp sourcep vinp 1k
rinn sourcen vinn 1k

* calibration level through 1 kohm a side, as the converter benches apply it
vcalp calibrationp 0 0.784375
vcaln calibrationn 0 0.315625
rcalp calibrationp vcalp 1k
rcaln calibrationn vcaln 1k

* sampling edge
vsample sample_signal 0 pwl(0 {vdd} {opening} {vdd} {opening + 1n} 0)

* sampler with the calibration, cross and short switches off
xsampler vdd 0 vinp vinn vcalp vcaln xp xn sample_signal 0 0 0 sampler

* dac with every bit waiting
* With both connect inputs low the bus and ground switches are on, so every
* empty plate sits at ground and every charged plate on the bus. Hold the bus at
* vref as the pre-charge leaves it, because the off connect switches see it.
xdac vdd 0 vcap xp xn 0 start
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 dac
vbus bus_level 0 {vref}
rbus bus_level vcap 1k

* comparator at rest, trim at mid code
xcomparator vdd 0 xp xn 0 vdd 0 0 0 0 0 icomp ready dec 0 comparator
iref icomp 0 {reference}

* wire loads as in the analog top
cwire_xp xp 0 20f
cwire_xn xn 0 20f
cwire_vcap vcap 0 15f
cwire_start start 0 5f
cwire_icomp icomp 0 10f
cwire_ready ready 0 5f
cwire_dec dec 0 5f

.control
set num_threads=1
save v(xp) v(xn)

* held inputs across the range, then each end swinging to the other
set count = 1
set worst = 0
set worst_common = 0
foreach input -0.49 0 0.49
  foreach direction 1 -1
    let swing = $input * $direction
    if $input ne 0 or $direction > 0
      alterparam differential = $input
      alterparam later = $&swing
      reset
      tran 10n $&finish

      * worst change from the first point after the opening edge
      let first = floor(length(time) * (1 - mean(time ge settled)) + 0.5)
      let difference = v(xp) - v(xn)
      let common = (v(xp) + v(xn)) / 2
      let held = time ge settled
      let droop = vecmax(abs(difference - difference[first]) * held) * 1024
      let common_mv = vecmax(abs(common - common[first]) * held) * 1e3
      echo "input_{$count}_v = $input"
      echo "later_{$count}_v = $&swing"
      echo "droop_{$count}_lsb = $&droop"
      echo "common_{$count}_mv = $&common_mv"
      if droop > $worst
        set worst = "$&droop"
      end
      if common_mv > $worst_common
        set worst_common = "$&common_mv"
      end
      let next = $count + 1
      set count = "$&next"
    end
  end
end
echo "droop_lsb = $worst"
echo "common_droop_mv = $worst_common"

* full scale once more with 50 mVpp of 134.2 kHz ripple, rising about 18 mV over the hold
* Keep it out of droop_lsb, because it adds the supply's coupling to the leakage.
alterparam differential = 0.49
alterparam later = 0.49
alterparam ripple_amp = 50m
reset
tran 10n $&finish
let first = floor(length(time) * (1 - mean(time ge settled)) + 0.5)
let difference = v(xp) - v(xn)
let common = (v(xp) + v(xn)) / 2
let held = time ge settled
let droop = vecmax(abs(difference - difference[first]) * held) * 1024
let common_mv = vecmax(abs(common - common[first]) * held) * 1e3
echo "droop_ripple_lsb = $&droop"
echo "common_ripple_mv = $&common_mv"
.endc
.end
