bias reference loop gain
.include benches/rectifier.inc

* The loop is cut between the schematic halves of the cell, because the drawn
* cell is simulated as one flat extracted netlist with nothing to cut. The
* include supplies bias_core and bias_outputs, and its own copy of bias gives
* way to the cell that the configuration supplies.
.include circuits/bias.sp

xrect vdd 0 rectifier mean={vdd} fripple=134.2k tramp=1n
vmean mean 0 {vdd}

rpre_s vdd pre_s 1k
rpre_l pre_l 0 1k
vichs ich 0 {vref}
xdetector_load idet idet vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtimer_load itimer itimer vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomparator_load icomp icomp vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The deck must instantiate bias for its file to be supplied. This intact copy, on its
* own supply, also checks that the cut copy keeps the cell's operating point.
xrect_intact vdd_intact 0 rectifier mean={vdd} fripple=134.2k tramp=1n
rpre_s_intact vdd_intact pre_s_intact 1k
rpre_l_intact pre_l_intact 0 1k
vichs_intact ich_intact 0 {vref}
xdut vdd_intact 0 pre_l_intact pre_s_intact ich_intact idet_intact itimer_intact icomp_intact 0 bias
xdetector_intact idet_intact idet_intact vdd_intact vdd_intact sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtimer_intact itimer_intact itimer_intact vdd_intact vdd_intact sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcomparator_intact icomp_intact icomp_intact vdd_intact vdd_intact sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* the cell's two halves, with the mirror gate cut from nbias
xcore vdd 0 pbias ncascode nbias gate bias_core
xoutputs vdd 0 pre_l pre_s ich idet itimer icomp 0 pbias ncascode nbias bias_outputs

* bench-only break: the inductor keeps the operating point, the capacitor injects
lbreak nbias gate 1e9
cbreak inject gate 1
vinject inject 0 dc 0 ac 1

* the cut gate's capacitance, put back on nbias
xgate_load replica nbias 0 0 sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vreplica replica 0 0.25

.control
set num_threads=1
save v(nbias) v(gate) v(xdut.nbias) v(mean) v(vdd)

* A pwl source takes its time-zero value, 0 V, at the operating point, so the
* rectifier's mean is set here.
op
let supply = v(mean)
set mean_value = $&supply
alter @v.xrect.vmean[dc] = $mean_value
alter @v.xrect_intact.vmean[dc] = $mean_value
op
let mismatch = abs(v(nbias) - v(xdut.nbias))*1e3
echo "op_mismatch_mv = $&mismatch"
let nbias_mv = v(nbias)*1e3
echo "nbias_mv = $&nbias_mv"

ac dec 50 1 10g
let loop = v(nbias)/v(gate)
let magnitude = db(loop)
let peak_db = vecmax(magnitude)
let loop_dc_db = magnitude[0]
echo "peak_db = $&peak_db"
echo "loop_dc_db = $&loop_dc_db"
rusage totcputime
.endc
.end
