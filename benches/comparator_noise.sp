comparator noise bench

.include benches/rectifier.inc

.param common=0.55
.param vd=0.25m
.param reference={vdd < 1.1 ? 150n : (vdd > 1.3 ? 260n : 200n)}

xrect vdd 0 rectifier mean={vdd} fripple=134.2k tramp=1n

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
iref icomp 0 {reference}
vlevel level 0 dc {vdd}

xdut vdd 0 xp xn en trim5 trim4 trim3 trim2 trim1 trim0 icomp ready dec 0 comparator
cready ready 0 5f
cdec dec 0 5f

* Hold the integration nodes at mid-swing and the latch nodes at the supply for .noise.
* The resistors are raised to open circuit for the transient, which sets the integration time.
rholdp xdut.p holdp 1e12
rholdq xdut.q holdq 1e12
rholdlp xdut.latchp holdlp 1e12
rholdln xdut.latchn holdln 1e12
vholdp holdp 0 dc {vdd - 0.35}
vholdq holdq 0 dc {vdd - 0.35}
vholdlp holdlp 0 dc {vdd}
vholdln holdln 0 dc {vdd}
bout out 0 v = 1e4 * (i(vholdp) + i(vholdlp) - i(vholdq) - i(vholdln))

.control
set num_threads=1
save v(xdut.clock) v(xdut.latchp) v(xdut.latchn) v(level)

* integration time, clock rising to the first latch node 0.3 V below the supply
tran 0.02n 40n
let half = v(level)[0] / 2
let engage = v(level)[0] - 0.3
meas tran t_integrate trig v(xdut.clock) val=$&half rise=1 td=15n targ v(xdut.latchp) val=$&engage fall=1 td=15n
let t_integrate_ns = t_integrate * 1e9
echo "t_integrate_ns = $&t_integrate_ns"
let bandwidth = 1 / (2 * t_integrate)
set band = "$&bandwidth"

* input-referred noise of the evaluation, integrated up to 1/(2 t_integrate)
alter @rholdp[resistance] = 1e-3
alter @rholdq[resistance] = 1e-3
alter @rholdlp[resistance] = 1e-3
alter @rholdln[resistance] = 1e-3

* The rectifier ramps from zero at time zero, so give its mean source a dc value for the operating point.
let mean = v(level)[0]
alter @v.xrect.vmean[dc] = $&mean
delete all
save all
noise v(out) vinp dec 20 1k $band
setplot noise1
let density = inoise_spectrum[0]
let density_nv = density * 1e9
echo "density_1k_nv = $&density_nv"
let power = integ(inoise_spectrum * inoise_spectrum)
let noise_uv = sqrt(power[length(power) - 1]) * 1e6
echo "noise_uv = $&noise_uv"
echo "noise_band_mhz = $band"

* input capacitance in evaluation
ac lin 1 1meg 1meg
let input_ff = -imag(i(vinp)) / (2 * pi * 1e6) * 1e15
echo "cin_eval_ff = $&input_ff"
.endc
.end
