bias output currents against supply, into a node held at vref
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param phase=1
.csparam vdd_c={vdd}

* supply through the rectifier's source resistance
vsupply source 0 dc {vdd}
rsource source vdd 10

* enables from the supply or ground through 1 kohm, phase one or phase two
rpre_l_high vdd pre_l {phase == 1 ? 1k : 1e12}
rpre_l_low pre_l 0 {phase == 1 ? 1e12 : 1k}
rpre_s_high vdd pre_s {phase == 2 ? 1k : 1e12}
rpre_s_low pre_s 0 {phase == 2 ? 1e12 : 1k}

* output into the bus held at vref
vbus ich 0 {vref}

xbias vdd 0 pre_l pre_s ich idet itimer icomp 0 bias

* receivers' input diodes
xdetector_load idet idet vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xtimer_load itimer itimer vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xcomparator_load icomp icomp vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
set num_threads=1
let low = vdd_c - 0.1
let high = vdd_c + 0.1001

* The sweep climbs from the lowest supply, so each point starts from a running reference.
foreach phase 1 2
  alterparam phase = $phase
  reset
  dc vsupply $&low $&high 0.025
  let current = i(vbus)
  let count = length(current)
  echo "bias_points_$phase = $&count"
  let k = 0
  while k < count
    let value = current[k]
    let supply = v(source)[k]
    echo "bias_supply_{$phase}_{$&k} = $&supply"
    echo "bias_current_{$phase}_{$&k} = $&value"
    let k = k + 1
  end
end
.endc
.end
