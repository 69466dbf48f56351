sampler signal gate on-resistance in track at nine differential inputs
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param common=0.55
.param period=250n
.param probe=5u
.csparam vdd_c={vdd}
.csparam period_c={period}
.csparam probe_c={probe}

* flat supply through the rectifier's source resistance
vsupply source 0 dc {vdd}
rsource source vdd 10
cother vdd 0 1p

* the differential input steps from -0.5 V to 0.5 V in 0.125 V steps, one a period,
* each step while the sampler holds
vinp sourcep 0 pwl(0 {common - 0.25}
+ {1*period + 10n} {common - 0.25} {1*period + 11n} {common - 0.1875}
+ {2*period + 10n} {common - 0.1875} {2*period + 11n} {common - 0.125}
+ {3*period + 10n} {common - 0.125} {3*period + 11n} {common - 0.0625}
+ {4*period + 10n} {common - 0.0625} {4*period + 11n} {common}
+ {5*period + 10n} {common} {5*period + 11n} {common + 0.0625}
+ {6*period + 10n} {common + 0.0625} {6*period + 11n} {common + 0.125}
+ {7*period + 10n} {common + 0.125} {7*period + 11n} {common + 0.1875}
+ {8*period + 10n} {common + 0.1875} {8*period + 11n} {common + 0.25})
vinn sourcen 0 pwl(0 {common + 0.25}
+ {1*period + 10n} {common + 0.25} {1*period + 11n} {common + 0.1875}
+ {2*period + 10n} {common + 0.1875} {2*period + 11n} {common + 0.125}
+ {3*period + 10n} {common + 0.125} {3*period + 11n} {common + 0.0625}
+ {4*period + 10n} {common + 0.0625} {4*period + 11n} {common}
+ {5*period + 10n} {common} {5*period + 11n} {common - 0.0625}
+ {6*period + 10n} {common - 0.0625} {6*period + 11n} {common - 0.125}
+ {7*period + 10n} {common - 0.125} {7*period + 11n} {common - 0.1875}
+ {8*period + 10n} {common - 0.1875} {8*period + 11n} {common - 0.25})
rinp sourcep vinp 1k
rinn sourcen vinn 1k
vcal calibration 0 {common}
rcalp calibration vcalp 1k
rcaln calibration vcaln 1k

* Track at the operating point, then in each period hold for 50 ns, which
* charges the bootstrap capacitors, and track for the rest of it.
vsample sample_signal 0 pulse({vdd} 0 0 1n 1n 49n {period})

* 5 uA drawn from xp through the tracking gate from 100 ns into each track
* It stops before the gate opens, so the held nodes are left as they were tracked.
iprobe xp 0 pulse(0 {probe} 100n 10n 10n 80n {period})

xsampler vdd 0 vinp vinn vcalp vcaln xp xn sample_signal 0 0 0 sampler

* comparator at rest as the load, trim at mid code
xcomparator vdd 0 xp xn 0 vdd 0 0 0 0 0 icomp ready dec 0 comparator

* wire loads as in the analog top
cwire_xp xp 0 20f
cwire_xn xn 0 20f
cwire_icomp icomp 0 10f
cwire_ready ready 0 5f
cwire_dec dec 0 5f

.option klu

.control
set num_threads=1
save v(vinp) v(xp) v(vinn) v(xn)
let stop = 9 * period_c
tran 1n $&stop 0 1n
let drop = v(vinp) - v(xp)
let k = 0
while k < 9
  let read = k * period_c + 185n
  meas tran across find drop at=$&read
  meas tran input_p find v(vinp) at=$&read
  meas tran input_n find v(vinn) at=$&read
  let differential = input_p - input_n
  let resistance = across / probe_c
  echo "sampler_ron_$&k = $&differential $&resistance"
  let k = k + 1
end
rusage time
.endc
.end
