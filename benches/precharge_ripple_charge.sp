pre-charge core and dac on 13.56 MHz ripple, the held charge at the end of six sampling periods
.include benches/rectifier.inc
.include benches/precharge_core.inc

.param ripple=50m
.param clock_high={vdd}
.param bus_current=0

* supply at its mean from the operating point, as in precharge_step
xrect vdd 0 rectifier mean={vdd} ripple={ripple} fripple=13.56meg tramp=1n initial={vdd}

* Seven sampling periods at 300 kHz, the first left out. 13.56 MHz is 45.2 cycles of
* clk, so each period ends at another phase of the ripple.
vcontrol control 0 pulse(0 {clock_high} 1u 1n 1n 1.666u 3.333333u)

* bench current into the bus to weigh its capacitance, off until the last run
ibus 0 vcap pulse(0 {bus_current} 1u 1n 1n 100n 2)
.csparam vref_c={vref}

* reltol 1e-4 as in precharge_step, since the row reads a tenth of an LSB charge
.option klu reltol=1e-4 vntol=1e-7

.control
set num_threads=1
set xtrtol=7
save v(vcap) v(vdd) v(precharge) v(pre_done)
tran 10n 24.4u 0 0.5n

* bus 20 ns before each falling edge, and the supply there
let held_max = -1
let held_min = 2
foreach period 1 2 3 4 5 6
  let edge = 1u + $period * 3.333333u
  let read = edge + 1.667u - 20n
  meas tran held find v(vcap) at=$&read
  meas tran supply find v(vdd) at=$&read

  * A failed measure keeps the last value, so a missing pre_done prints as a negative time.
  let done = 0
  meas tran done when v(pre_done)=0.6 rise=1 from=$&edge
  let done_ns = (done - edge) * 1e9
  echo "period $period: held $&held V, vdd $&supply V, pre_done $&done_ns ns after the edge"
  if held > held_max
    let held_max = held
  end
  if held < held_min
    let held_min = held
  end
end
set held_max_v = $&held_max
set held_min_v = $&held_min

* weigh the bus with 1 uA for 100 ns on a flat supply, as in precharge_step
alterparam ripple=0
alterparam clock_high=0
alterparam bus_current=1u
reset
tran 10n 1.3u 0 0.5n
meas tran v_before find v(vcap) at=0.99u
meas tran v_after find v(vcap) at=1.2u

let cap_ff = 1e-6 * 101e-9 / (v_after - v_before) * 1e15
let spread_lsb = 2 * cap_ff * ($held_max_v - $held_min_v) / 1.953
echo "cap_ff = $&cap_ff"
echo "held_max_v = $held_max_v"
echo "held_min_v = $held_min_v"
echo "spread_lsb = $&spread_lsb"
rusage time
.endc
.end
