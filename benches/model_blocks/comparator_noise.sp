comparator input noise, an estimate from .noise over the integration time, with the bias feeding its delay
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param common=0.55
.param vd=0.25m
.csparam vdd_c={vdd}

* flat supply through the rectifier's source resistance
vsupply source 0 dc {vdd}
rsource source vdd 10

vinp xp 0 dc {common + vd/2} ac 1
vinn xn 0 dc {common - vd/2}

* en is high for the noise operating point and pulsed in the transient
ven en 0 dc {vdd} pulse(0 {vdd} 20n 1n 1n 1u 4u)
vtrim5 trim5 0 dc {vdd}
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

xcomparator vdd 0 xp xn en trim5 trim4 trim3 trim2 trim1 trim0 icomp ready dec 0 comparator
cready ready 0 5f
cdec dec 0 5f

* bias with both pre-charge legs off, its output on a node held at vref
rpre_l pre_l 0 1k
rpre_s pre_s 0 1k
vbus bus 0 {vref}
rbus bus ich 1k
xbias vdd 0 pre_l pre_s ich idet itimer icomp 0 bias
xdetector_load idet idet vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xtimer_load itimer itimer vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
cwire_icomp icomp 0 10f

* Hold the integration nodes at mid-swing and the latch nodes at the supply for .noise.
* The resistors are raised to open circuit for the transient, which sets the integration time.
rholdp xcomparator.p holdp 1e12
rholdq xcomparator.q holdq 1e12
rholdlp xcomparator.latchp holdlp 1e12
rholdln xcomparator.latchn holdln 1e12
vholdp holdp 0 dc {vdd - 0.35}
vholdq holdq 0 dc {vdd - 0.35}
vholdlp holdlp 0 dc {vdd}
vholdln holdln 0 dc {vdd}
bout out 0 v = 1e4 * (i(vholdp) + i(vholdlp) - i(vholdq) - i(vholdln))

.control
set num_threads=1
save v(xcomparator.clock) v(xcomparator.latchp) v(xcomparator.latchn)

* integration time, clock rising to the first latch node 0.3 V below the supply
tran 0.02n 40n
let half = vdd_c / 2
let engage = vdd_c - 0.3
* A mismatch sample's offset can outweigh vd, so either latch side may fall
* first, and the lower of the two is watched.
let lower = (v(xcomparator.latchp) + v(xcomparator.latchn) - abs(v(xcomparator.latchp) - v(xcomparator.latchn))) / 2
meas tran integrate trig v(xcomparator.clock) val=$&half rise=1 td=15n targ lower val=$&engage fall=1 td=15n
echo "comparator_integration_time = $&integrate"
let bandwidth = 1 / (2 * integrate)
set band = "$&bandwidth"

* input-referred noise of the evaluation, integrated up to 1/(2 t_integrate)
* ngspice's devices are silent in transient, so this stands in for the clocked noise.
alter @rholdp[resistance] = 1e-3
alter @rholdq[resistance] = 1e-3
alter @rholdlp[resistance] = 1e-3
alter @rholdln[resistance] = 1e-3
delete all
save all
noise v(out) vinp dec 20 1k $band
setplot noise1
let power = integ(inoise_spectrum * inoise_spectrum)
let noise = sqrt(power[length(power) - 1])
echo "comparator_noise = $&noise"
.endc
.end
