comparator block bench

.include benches/rectifier.inc

.param common=0.55
.param vd=0.25m
.param first=-0.25m
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
.param reference={vdd < 1.1 ? 150n : (vdd > 1.3 ? 260n : 200n)}
.param enable_high=1.45u
.param held=0 level_p=0.55 level_n=0.55
.param short=0

* supply with its current sense
xrect supply 0 rectifier mean={vdd} fripple=134.2k tramp=1n
vsense supply vdd dc 0

* rest of the converter on vdd
* The analog top loads vdd with about 1.2 pF (ac run at typ), so give the bench 1 pF of it.
cother vdd 0 1p

* sampled nodes behind the source resistance
vinp sourcep 0 pwl(0 {held ? level_p : common + first/2} 40n {held ? level_p : common + first/2} 41n {held ? level_p : common + vd/2})
vinn sourcen 0 pwl(0 {held ? level_n : common - first/2} 40n {held ? level_n : common - first/2} 41n {held ? level_n : common - vd/2})
rinp sourcep drivep 1k
rinn sourcen driven 1k
* The sources let go of the sampled nodes at 15 ns when held is set, so that kickback stays on the 2.2 pF.
shold_p drivep nodep release 0 hold_switch
shold_n driven noden release 0 hold_switch
vrelease release 0 pwl(0 1 15n 1 16n {1 - held})
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e14
csamplep nodep 0 2.2p
csamplen noden 0 2.2p
vkickp nodep xp dc 0
vkickn noden xn dc 0

* logic and bias stand-ins
ven en 0 pulse(0 {vdd} 20n 1n 1n {enable_high} 4u)
vtrim5 trim5 0 dc {vdd*code5}
vtrim4 trim4 0 dc {vdd*code4}
vtrim3 trim3 0 dc {vdd*code3}
vtrim2 trim2 0 dc {vdd*code2}
vtrim1 trim1 0 dc {vdd*code1}
vtrim0 trim0 0 dc {vdd*code0}
iref icomp 0 {reference}
vshort short_delay 0 dc {vdd*short}
vlevel level 0 dc {vdd}

xdut vdd 0 xp xn en trim5 trim4 trim3 trim2 trim1 trim0 icomp ready dec short_delay comparator
cready ready 0 5f
cdec dec 0 5f

.control
set num_threads=1
save v(en) v(ready) v(dec) v(xdut.clock) i(vsense) i(vkickp) i(vkickn) v(level)

* simulation cost at a 0.5 ns maximum step, inputs 0.25 mV either side of zero
* Longer steps stop ngspice at some decisions and ramp trips.
tran 0.5n 1.6u
rusage time
let half = v(level)[0] / 2
let above = v(ready) gt half
let samples = length(above)
let decisions = mean((above[1,samples-1] - above[0,samples-2]) gt 0) * (samples - 1)
* A 1.6 us run at a 0.5 ns maximum step takes 3200 points with nothing switching.
let points_per_decision = (length(time) - 3200) / decisions
echo "cost_decisions = $&decisions"
echo "cost_points = $&samples"
echo "points_per_decision = $&points_per_decision"

* threshold search at codes 32, 31, 33, 0 and 63
foreach code 32 31 33 0 63
  let bit5 = floor($code / 32)
  let rest = $code - 32 * bit5
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  alterparam code5 = $&bit5
  alterparam code4 = $&bit4
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0
  set bottom = -20e-3
  set top = 20e-3
  repeat 16
    let middle = ($bottom + $top) / 2
    set guess = "$&middle"
    alterparam vd = $guess
    alterparam first = $guess
    reset
    tran 0.1n 60n
    meas tran decision find v(dec) at=59n
    meas tran supply_level find v(level) at=59n
    if decision > 0.5 * supply_level
      set top = $guess
    else
      set bottom = $guess
    end
  end
  let threshold = ($bottom + $top) / 2 * 1e3
  set threshold_$code = "$&threshold"
  echo "threshold_{$code}_mv = $&threshold"
end
let trim_step_mv = ($threshold_33 - $threshold_31) / 2
let trim_range_mv = $threshold_63 - $threshold_0
echo "trim_step_mv = $&trim_step_mv"
let step_below_mv = $threshold_32 - $threshold_31
let step_above_mv = $threshold_33 - $threshold_32
let step_mean_mv = trim_range_mv / 63
echo "trim_range_mv = $&trim_range_mv"
echo "step_below_mv = $&step_below_mv"
echo "step_above_mv = $&step_above_mv"
echo "step_mean_mv = $&step_mean_mv"

* timing at code 32, first decision 0.25 mV below the threshold and the rest 0.25 mV above it
alterparam code5 = 1
alterparam code4 = 0
alterparam code3 = 0
alterparam code2 = 0
alterparam code1 = 0
alterparam code0 = 0
let below = $threshold_32 * 1e-3 - 0.25e-3
let above = $threshold_32 * 1e-3 + 0.25e-3
alterparam first = $&below
alterparam vd = $&above
reset
tran 0.2n 2.4u
let half = v(level)[0] / 2
meas tran t_first trig v(en) val=$&half rise=1 td=15n targ v(xdut.clock) val=$&half rise=1 td=15n
meas tran t_decide trig v(xdut.clock) val=$&half rise=1 td=15n targ v(ready) val=$&half rise=1 td=15n
meas tran enable_rise when v(en)=$&half rise=1 td=15n
meas tran ready1 when v(ready)=$&half rise=1 td=15n
meas tran ready2 when v(ready)=$&half rise=2 td=15n
meas tran ready3 when v(ready)=$&half rise=3 td=15n
meas tran ready11 when v(ready)=$&half rise=11 td=15n
meas tran clock3 when v(xdut.clock)=$&half rise=3 td=15n
meas tran dec_rise when v(dec)=$&half rise=1 td=ready1
let t_cycle = ready3 - ready2
let t_settle = clock3 - ready2
let t_dec_setup = ready2 - dec_rise
let t_eleven = ready11 - enable_rise
meas tran dec_first find v(dec) at=ready1
meas tran dec_second find v(dec) at=ready2
let t_first_ns = t_first * 1e9
let t_decide_ns = t_decide * 1e9
let t_cycle_ns = t_cycle * 1e9
let t_settle_ns = t_settle * 1e9
let t_dec_setup_ns = t_dec_setup * 1e9
let t_eleven_ns = t_eleven * 1e9
echo "t_first_ns = $&t_first_ns"
echo "t_decide_ns = $&t_decide_ns"
echo "t_cycle_ns = $&t_cycle_ns"
echo "t_settle_ns = $&t_settle_ns"
echo "t_dec_setup_ns = $&t_dec_setup_ns"
echo "t_eleven_ns = $&t_eleven_ns"
echo "dec_first = $&dec_first"
echo "dec_second = $&dec_second"
set settle_long = "$&t_settle_ns"

* kickback charge into each input over one evaluation and over one cycle
let evalstart = clock3 - 0.5e-9
meas tran kick_p integ i(vkickp) from=$&evalstart to=ready3
meas tran kick_n integ i(vkickn) from=$&evalstart to=ready3
meas tran cycle_p integ i(vkickp) from=ready2 to=ready3
meas tran cycle_n integ i(vkickn) from=ready2 to=ready3
let kick_p_fc = kick_p * 1e15
let kick_n_fc = kick_n * 1e15
let kick_diff_fc = (kick_p - kick_n) * 1e15
let cycle_diff_fc = (cycle_p - cycle_n) * 1e15
echo "kick_p_fc = $&kick_p_fc"
echo "kick_n_fc = $&kick_n_fc"
echo "kick_diff_fc = $&kick_diff_fc"
echo "cycle_diff_fc = $&cycle_diff_fc"

* supply charge a decision and idle current
meas tran charge_cycle integ i(vsense) from=ready2 to=ready3
meas tran charge_idle integ i(vsense) from=1.6u to=2.4u
let idle_ua = charge_idle / 0.8e-6 * 1e6
let cycle_pc = charge_cycle * 1e12
let conversion_ua = (11 * cycle_pc * 1e-12 + idle_ua * 1e-6 * (3.333e-6 - 11 * t_cycle)) / 3.333e-6 * 1e6
echo "charge_cycle_pc = $&cycle_pc"
echo "idle_ua = $&idle_ua"
echo "supply_ua = $&conversion_ua"


* the same timing with the short delay
alterparam short = 1
reset
tran 0.2n 2.4u
let half = v(level)[0] / 2
meas tran short_ready2 when v(ready)=$&half rise=2 td=15n
meas tran short_ready3 when v(ready)=$&half rise=3 td=15n
meas tran short_clock3 when v(xdut.clock)=$&half rise=3 td=15n
let t_cycle_short_ns = (short_ready3 - short_ready2) * 1e9
let t_settle_short_ns = (short_clock3 - short_ready2) * 1e9
let short_ratio = t_settle_short_ns / $settle_long
echo "t_cycle_short_ns = $&t_cycle_short_ns"
echo "t_settle_short_ns = $&t_settle_short_ns"
echo "settle_short_ratio = $&short_ratio"
alterparam short = 0

* kickback on held sampled nodes at five inputs, read before en, at the first decision and just before the second evaluation
* The window holds the second clock at slow_cold, where a decision cycle takes about 145 ns.
alterparam held = 1
set count = 1
foreach differential -0.45 -0.225 0 0.225 0.45
  let upper = 0.55 + $differential / 2
  let lower = 0.55 - $differential / 2
  alterparam level_p = $&upper
  alterparam level_n = $&lower
  reset
  tran 0.1n 250n
  let half = v(level)[0] / 2
  meas tran first_ready when v(ready)=$&half rise=1 td=15n
  meas tran before_p find v(xp) at=19e-9
  meas tran before_n find v(xn) at=19e-9
  meas tran decided_p find v(xp) at=first_ready
  meas tran decided_n find v(xn) at=first_ready
  meas tran second_clock when v(xdut.clock)=$&half rise=2 td=15n
  let later = second_clock - 1e-9
  meas tran later_p find v(xp) at=$&later
  meas tran later_n find v(xn) at=$&later
  let kick_mv = ((decided_p - decided_n) - (before_p - before_n)) * 1e3
  let kick_later_mv = ((later_p - later_n) - (before_p - before_n)) * 1e3
  let kick_common_mv = ((decided_p + decided_n) - (before_p + before_n)) / 2 * 1e3
  echo "kick_input_{$count}_v = $differential"
  echo "kick_difference_{$count}_mv = $&kick_mv"
  echo "kick_difference_kept_{$count}_mv = $&kick_later_mv"
  echo "kick_common_{$count}_mv = $&kick_common_mv"
  set kept_{$count} = $&kick_later_mv
  let next = $count + 1
  set count = "$&next"
end

* The straight-line part of the kept kick is a gain error that the calibration
* removes, so only the worst distance from the least-squares line counts, in
* LSB of 1 V / 1024 differential.
let inputs = (vector(5) - 2) * 0.225
let kept = vector(5)
let kept[0] = $kept_1
let kept[1] = $kept_2
let kept[2] = $kept_3
let kept[3] = $kept_4
let kept[4] = $kept_5
let input_mean = mean(inputs)
let kept_mean = mean(kept)
let slope = mean((inputs - input_mean) * (kept - kept_mean)) / mean((inputs - input_mean) ^ 2)
let residual = kept - (kept_mean + slope * (inputs - input_mean))
let kick_gain_percent = slope / 1e3 * 100
let kick_nonlinear_lsb = vecmax(abs(residual)) / (1e3 / 1024)
echo "kick_gain_percent = $&kick_gain_percent"
echo "kick_nonlinear_lsb = $&kick_nonlinear_lsb"
.endc
.end
