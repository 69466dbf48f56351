core pre-charge at seven of the nine supplies: Tc, the bus 2.4 us after IchS stops, the core's own overshoot, and the bus weighed
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/precharge_core.inc
.include $ROOT/benches/model_blocks/pace.inc

.csparam vdd_c={vdd}
.csparam vref_c={vref}

* supply at its level from the start through the rectifier's source resistance
vsupply source 0 dc {vdd}
rsource source vdd 10

* one pre-charge while clk is high, then the bits held on the bus
vcontrol control 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.767u {vdd} 1.768u 0)

* bench current to weigh the bus after the hold, which only the run at the
* corner's supply reaches
ibus 0 vcap pulse(0 1u 4.1u 1n 1n 100n 10u)

* steps near 1.8 ns until pre_done rises, then up to 20 ns through the hold
bpace_enable pace_enable 0 v = {vdd} - v(pre_done)
xpace pace_enable pace level={vdd/2}

* A later trip moves the held charge and the overshoot alike, so the release
* does not rest on the trip's timing and trtol 40 serves. It moved the bus's
* fall after IchS off at typ by 1.6 uV and saved a third of the run.
* ngspice's own sparse solver, not KLU, because with KLU the release deck found no
* operating point at vdd - 25 mV at slow_cold, with a singular matrix at a resistor
* segment of the extracted bias. With the DAC's bus gate rail the sparse solver alone
* found none at vdd - 50 mV at slow_cold either, so every node also has 1e12 ohm to
* ground, which draws 0.4 pA from the bus, a five-hundredth of its leakage at fast_hot.
.option reltol=1e-4 vntol=1e-7 chgtol=1e-16 trtol=40 rshunt=1e12

.control
set num_threads=1
set numdgt=12
set xtrtol=7
save v(vcap) v(precharge) v(pre_l) v(pre_s)

* Vectors made before the first analysis live in the constant plot, so every
* value that a loop carries across analyses is made here.
let half = vdd_c / 2
compose trip values $TRIP
compose points values $POINTS
let count = length(points)
let index = 0
let k = 0

* The script names the points, and fills vdd - 75 mV and vdd + 75 mV between their neighbours.
* IchS stops within 1.5 us at every corner, and the hold runs 2.4 us past it.
* chgtol 1e-16 keeps the runs clear of the time step too small that stopped
* one on xbias.pbias as IchL turned on.
* The supply is set with alter, because alterparam needs a reset that reads the
* kit's models again, about 1 s a run. Each tran still starts from its own
* operating point.
while index < count
  let k = points[index]
  let step_now = (k - 4) * 25m
  let supply = vdd_c + step_now
  alter vsupply dc = $&supply
  if k = 4
    let finish = 4.25u
  else
    let finish = 3.9u
  end
  tran 10n $&finish 0 20n

  * A run that stops with a time step too small as IchL or IchS turns on is run
  * again at precharge_step's 0.5 ns, and the script accepts one stop for each retry.
  let reached = time[length(time) - 1]
  if reached < finish - 1n
    reset
    alter vsupply dc = $&supply
    tran 10n $&finish 0 0.5n
    let release_retry_$&k = 1
    print release_retry_$&k
  end

  * phase one, precharge rising to pre_l falling
  meas tran precharge_rise when v(precharge)=$&half rise=1
  meas tran phase_one_end when v(pre_l)=$&half fall=1 from=$&precharge_rise
  let tc = phase_one_end - precharge_rise

  * IchS off, the bus 2.4 us later, and the bus node's crossing of vref + trip
  meas tran ichs_on when v(pre_s)=$&half rise=1 from=$&precharge_rise
  meas tran ichs_off when v(pre_s)=$&half fall=1 from=$&ichs_on
  let level = vref_c + trip[k]
  meas tran crossing when v(vcap)=$&level rise=1 from=$&ichs_on
  let read = ichs_off + 2.4u
  let settled = ichs_off + 0.2u
  meas tran bus_settled find v(vcap) at=$&settled
  meas tran bus_held find v(vcap) at=$&read

  * the core's own detector delay, and the bus slope before the crossing, which is IchS over bus_cap
  * as the plates' lag holds steady
  let earlier = crossing - 50n
  meas tran bus_earlier find v(vcap) at=$&earlier
  let delay = ichs_off - crossing
  let slope = (level - bus_earlier) / 50n
  let release_supply_$&k = supply
  let release_tc_$&k = tc
  let release_held_$&k = bus_held
  let release_settled_$&k = bus_settled
  let release_droop_$&k = bus_held - bus_settled
  let release_delay_$&k = delay
  let release_slope_$&k = slope
  print release_supply_$&k release_tc_$&k release_held_$&k
  print release_settled_$&k release_droop_$&k
  print release_delay_$&k release_slope_$&k
  if k = 4
    meas tran before find v(vcap) at=4.09u
    meas tran after find v(vcap) at=4.22u
    let release_bus_cap = 1u * 101n / (after - before)
    print release_bus_cap
  end
  let index = index + 1
end
rusage time
.endc
.end
