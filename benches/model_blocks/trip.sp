detector static trip against supply, bus servoed to the decision
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.csparam vdd_c={vdd}
.csparam vref_c={vref}

* supply through the rectifier's source resistance
vsupply source 0 dc {vdd}
rsource source vdd 10

* reference from the bench through 1 kohm
vreference reference 0 {vref}
rreference reference vref_in 1k

* The bench servo drives the bus until cross sits at half the supply, so each
* operating point is the trip. Its loop gain is the detector's, about 1e4, so the
* bus lands within a microvolt of the level at which cross crosses half the supply.
bservo level 0 v = {vref} - (v(cross) - v(vdd) / 2)
rbus level vcap 1k

* enabled as in phase two, both pre-charge legs off and the bias output on a node held at vref
rprec vdd prec 1k
rpre_l pre_l 0 1k
rpre_s pre_s 0 1k
vich ich_level 0 {vref}
rich ich_level ich 1k
xbias vdd 0 pre_l pre_s ich idet itimer icomp 0 bias
xdetector vdd 0 prec vcap vref_in idet cross detector
xtimer_load itimer itimer vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xcomparator_load icomp icomp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
let low = vdd_c - 0.1
let high = vdd_c + 0.1001
dc vsupply $&low $&high 0.025
let count = length(v(vcap))
echo "trip_points = $&count"
let k = 0
while k < count
  let supply = v(source)[k]
  let trip = v(vcap)[k] - vref_c
  let output = v(cross)[k] - v(vdd)[k] / 2
  echo "trip_$&k = $&supply $&trip $&output"
  let k = k + 1
end
.endc
.end
