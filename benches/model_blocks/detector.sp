detector delay against supply, the bus ramped by a bench current at the slope that IchS gives it
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.csparam vdd_c={vdd}
.csparam vref_c={vref}
.csparam bus_cap_c=$BUS_CAP

* flat supply through the rectifier's source resistance
vsupply source 0 dc {vdd}
rsource source vdd 10

* reference through 1 kohm
vreference reference 0 {vref}
rreference reference vref_in 1k

* bus, the weighed capacitance less its wire load, ramped from start_level by a
* bench current that rises over 1 ns at time zero
* The 1 Gohm sets the operating point and takes under 0.1% of the ramp current.
cbus vcap 0 {$BUS_CAP - 15f}
cwire_vcap vcap 0 15f
vstart start_source 0 dc 0
rstart start_source vcap 1g
iramp 0 vcap pwl(0 0 1n 0)

* precharge from the logic and pre_go from the dac's one-shot 40 ns later, 1 ns edges
vprecharge precharge 0 pwl(0 0 0.1u 0 0.101u {vdd})
vgo pre_go 0 pwl(0 0 0.14u 0 0.141u {vdd})

* IchL and IchS into a node held at vref, so that only the bench current moves the bus
vich ich_level 0 {vref}
rich ich_level ich 1k
xbias vdd 0 pre_l pre_s ich idet itimer icomp iramp bias
xdetector vdd 0 prec vcap vref_in idet cross detector
xpretimer vdd 0 pre_go cross vref_in itimer iramp prec pre_l pre_s pre_done precharge pretimer
xcomparator_load icomp icomp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads as in the analog top
cwire_prec prec 0 5f
cwire_cross cross 0 3f
cwire_pre_l pre_l 0 5f
cwire_pre_s pre_s 0 5f
cwire_pre_go pre_go 0 5f
cwire_idet idet 0 5f
cwire_itimer itimer 0 5f
cwire_iramp iramp 0 5f
cwire_icomp icomp 0 10f

.option klu reltol=1e-4 vntol=1e-7

.control
set num_threads=1
set xtrtol=7
save v(vcap) v(pre_s)

* Vectors made before the first analysis live in the constant plot, so every
* value that a loop carries across analyses is made here.
compose ichs values $ICHS
compose tc values $TC
compose trip values $TRIP
compose points values $POINTS
let count = length(points)
let scale = 1
let pass = 0
let k = 0
let slope_ratio = 0

* The later passes run at the release deck's supplies, which the script names.
* The first pass at the corner's supply weighs the bus node, bench capacitor,
* wire and detector input together, so that the ramp current can be scaled to
* give the slope of IchS on the weighed bus.
while pass < count + 1
  if pass = 0
    let k = 4
  else
    let k = points[pass - 1]
  end
  let step_now = (k - 4) * 25m
  let half = (vdd_c + step_now) / 2
  let current = ichs[k] * scale
  let slope = ichs[k] / bus_cap_c

  * crossing vref + trip 150 ns into phase two
  let level = vref_c + trip[k]
  let crossing_time = 0.1u + tc[k] + 0.15u
  let start = level - slope * (crossing_time - 0.5n)
  let supply = vdd_c + step_now
  alter vsupply dc = $&supply
  alter @vprecharge[pwl] = [ 0 0 0.1u 0 0.101u $&supply ]
  alter @vgo[pwl] = [ 0 0 0.14u 0 0.141u $&supply ]
  alter @iramp[pwl] = [ 0 0 1n $&current ]
  alter vstart dc = $&start

  * Sources are set with alter, because alterparam needs a reset that reads the
  * kit's models again. Each tran still starts from its own operating point.

  * The first pass only weighs the bus, so it ends soon after the crossing. The
  * others end 120 ns after it, and IchS stopped at most 82 ns after the
  * crossing in the clean-clone CI run on d1364fe.
  if pass = 0
    let stop = crossing_time + 30n
  else
    let stop = crossing_time + 0.12u
  end
  tran 1n $&stop 0 2n

  * A run that stops with a time step too small as IchL or IchS turns on is run
  * again at precharge_step's 0.5 ns, and the script accepts one stop for each retry.
  let reached = time[length(time) - 1]
  if reached < stop - 1n
    reset
    alter vsupply dc = $&supply
    alter @vprecharge[pwl] = [ 0 0 0.1u 0 0.101u $&supply ]
    alter @vgo[pwl] = [ 0 0 0.14u 0 0.141u $&supply ]
    alter @iramp[pwl] = [ 0 0 1n $&current ]
    alter vstart dc = $&start
    tran 1n $&stop 0 0.5n
    let detector_retry_$&pass = 1
    print detector_retry_$&pass
  end

  meas tran ichs_on when v(pre_s)=$&half rise=1
  meas tran crossing when v(vcap)=$&level rise=1 from=$&ichs_on
  let earlier = crossing - 100n
  meas tran bus_earlier find v(vcap) at=$&earlier
  let slope_ratio = (level - bus_earlier) / 100n / slope
  if pass = 0
    let scale = 1 / slope_ratio
  else
    meas tran ichs_off when v(pre_s)=$&half fall=1 from=$&ichs_on
    let delay = ichs_off - crossing
    let lead = crossing - ichs_on
    echo "detector_point_$&k = $&supply $&delay $&slope_ratio $&lead"
  end
  let pass = pass + 1
end
rusage time
.endc
.end
