pre-charged charge of the core with the dac and sampler at five supplies, counted as precharge_step counts it
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/precharge_core.inc
.include $ROOT/benches/model_blocks/pace.inc

.csparam vdd_c={vdd}

* supply at its level from the start through the rectifier's source resistance, as in precharge_step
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

* reltol 1e-4 and vntol 1e-7 as in precharge_step, which hold the trip within a
* fraction of a ns. trtol 40 moved the held bus at typ and slow_cold by under
* 3 uV against the change over the five supplies, and saved a sixth of the run.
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
save v(vcap) v(pre_done)

* Vectors made before the first analysis live in the constant plot, so every
* value that a loop carries across analyses is made here.
let half = vdd_c / 2
let steps = vector(5)
let steps[0] = -25m
let steps[1] = -12.5m
let steps[2] = 0
let steps[3] = 12.5m
let steps[4] = 25m
let k = 0

* Every run holds the bus 2.4 us past the latest trip of any corner.
* A 2 ns step limit moved the held voltage by under 4 uV from precharge_step's
* 0.5 ns, and pacing at 1.8 ns by under 11 uV from the 2 ns limit. chgtol 1e-16
* keeps the runs clear of the time step too small that stopped a run on
* xbias.pbias as IchL turned on.
* The supply is set with alter, because alterparam needs a reset that reads the
* kit's models again, about 1 s a run. Each tran still starts from its own
* operating point.
while k < 5
  let step_now = steps[k]
  let supply = vdd_c + step_now
  alter vsupply dc = $&supply
  if k = 2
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
    let charge_retry_$&k = 1
    print charge_retry_$&k
  end
  meas tran done when v(pre_done)=$&half rise=1
  let read = done + 2.4u
  meas tran held find v(vcap) at=$&read
  let charge_supply_$&k = supply
  let charge_held_$&k = held
  print charge_supply_$&k charge_held_$&k
  if k = 2
    meas tran before find v(vcap) at=4.09u
    meas tran after find v(vcap) at=4.22u
    let charge_bus_cap = 1u * 101n / (after - before)
    print charge_bus_cap
  end
  let k = k + 1
end
rusage time
.endc
.end
