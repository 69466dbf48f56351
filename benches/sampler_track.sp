sampler holding the -1 dBFS sine of adc_sine, and the on-resistance of its signal gate
.include benches/rectifier.inc

.param amplitude=0.22282
.param level=0.55
.param ripple=50m
.param trough=0
.param opening=2.166667u
.param hold=1.665667u
.param repeat=3.333333u
.param probe=0
.param probe_start=1u
.param reference={vdd < 1.1 ? 150n : (vdd > 1.3 ? 260n : 200n)}
.csparam first={2.166667u + 3.333333u}
.csparam period=3.333333u
.csparam probe_read={1u + 400n}
.option klu

* supply at its level from the start
xrect vdd 0 rectifier mean={vdd - trough} ripple={ripple} fripple=134.2k tramp=1n initial={vdd - trough}

* rest of the converter on vdd, as in sampled_droop
cother vdd 0 1p

* -1 dBFS differential sine at 121.875 kHz, bin 13 of 32 at 300 kS/s, 1 kohm a side
vsignal_p source_p 0 sin({level} {amplitude} 121.875k)
vsignal_n source_n 0 sin({level} {-amplitude} 121.875k)
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

* calibration level of 480 LSB through 1 kohm a side
vcal_p cal_p 0 0.784375
vcal_n cal_n 0 0.315625
rcal_p cal_p vcalp 1k
rcal_n cal_n vcaln 1k

* sampling control as clk drives it, high tracks, 1 ns edges into the sampler's driver
* Start tracking, because the operating point of a held sampler leaves xp and xn
* with only capacitance and off devices, and at slow_cold it does not converge.
* The bootstrap capacitors charge only in the first hold, so the record starts
* at the second opening.
vsample sample_signal 0 pulse({vdd} 0 {opening} 1n 1n {hold} {repeat})

* current drawn from xp through the tracking signal gate, for the on-resistance only
iprobe xp 0 pwl(0 0 {probe_start} 0 {probe_start + 10n} {probe})

* sampler with the calibration, cross and short switches off
xsampler vdd 0 vinp vinn vcalp vcaln xp xn sample_signal 0 0 0 sampler

* dac with every bit waiting, bus held at vref as the pre-charge leaves it
xdac vdd 0 vcap xp xn 0 start
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 dac
vbus bus_level 0 {vref}
rbus bus_level vcap 1k

* comparator at rest, trim at mid code
xcomparator vdd 0 xp xn 0 vdd 0 0 0 0 0 icomp ready dec comparator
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
save v(xp) v(xn) v(vinp) v(xsampler.xsignal_p.boosted)

* 32 held samples, read 20 ns after each opening edge
tran 1n 108.9u 0 1n
let difference = v(xp) - v(xn)
let drive = v(xsampler.xsignal_p.boosted) - v(vinp)
let k = 0
let drive_min = 10
let drive_max = 0
echo "index held_v" > held.txt
while k < 32
  let at = first + k * period + 20n
  meas tran held find difference at=$&at
  echo "$&k $&held" >> held.txt

  * gate drive of the p signal gate near the end of each track
  let before = at - 40n
  meas tran boost find drive at=$&before
  if boost < drive_min
    let drive_min = boost
  end
  if boost > drive_max
    let drive_max = boost
  end
  let k = k + 1
end
echo "boost_min_v = $&drive_min"
echo "boost_max_v = $&drive_max"
rusage time

* on-resistance of the signal gate at the ripple trough, 5 uA drawn through it
* One hold charges the bootstrap, then the gate tracks through a 1 us window,
* shorter than one track of the converter.
alterparam amplitude=0
alterparam ripple=0
alterparam trough=25m
alterparam opening=0.2u
alterparam hold=0.3u
alterparam repeat=10u
alterparam probe=5u
foreach input 0.3 0.55 0.8
  alterparam level=$input
  reset
  tran 1n 1.5u 0 1n
  let drop = v(vinp) - v(xp)
  meas tran across find drop at=$&probe_read
  let resistance = across / 5u
  let millivolts = $input * 1000
  echo "ron_{$&millivolts}_ohm = $&resistance"
end
.endc
.end
