detector noise and input capacitance at its trip point

* the rectifier model is zero at dc, so this deck uses a dc supply behind the same 10 ohm
vsupply supply_source 0 {vdd}
rsupply supply_source vdd 10
vprec prec 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 1k
vcap_source vcap 0 dc {vref} ac 1
.param itimer_value={vdd < 1.1 ? 180n : (vdd > 1.3 ? 250n : 200n)}
bidet idet 0 i={itimer_value*(1-exp(-max(v(idet),0)/0.05))}
.csparam half_c={vdd/2}
.csparam low_c={vref-3m}
.csparam high_c={vref+3m}
.csparam vref_c={vref}

xdetector vdd 0 prec vcap vref idet cross detector

.control
set num_threads=1
dc vcap_source $&low_c $&high_c 2u
meas dc vtrip when v(xdetector.out2)=$&half_c fall=1
meas dc vbalance when v(xdetector.out1)=v(xdetector.drive) rise=1
let offset_mv = (vtrip - vref_c)*1e3
echo "offset_mv = $&offset_mv"
alter vcap_source dc = $&vtrip

ac dec 10 1k 1g
meas ac gain1_lf find vdb(xdetector.out1) at=1k
meas ac gain2_lf find vdb(xdetector.out2) at=1k
let cin_ff = abs(imag(i(vcap_source)))/(2*pi*frequency)*1e15
meas ac cin_10k find cin_ff at=10k
meas ac cin_on find cin_ff at=1meg
let gain1 = 10^(gain1_lf/20)
let gain2 = 10^(gain2_lf/20)
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "cin_on_ff = $&cin_on"
echo "cin_on_10k_ff = $&cin_10k"
set g1 = $&gain1
set g2 = $&gain2

* output noise integrated to 10 GHz, divided by the low-frequency gain, first stage and whole detector
noise v(xdetector.out1) vcap_source dec 20 1k 10g
setplot noise2
let noise_stage1_uv = sqrt(onoise_total)/$g1*1e6
echo "noise_stage1_uv = $&noise_stage1_uv"
noise v(xdetector.out2) vcap_source dec 20 1k 10g
setplot noise4
let noise_uv = sqrt(onoise_total)/$g2*1e6
echo "noise_uv = $&noise_uv"
noise v(xdetector.out2) vcap_source dec 20 100k 10g
setplot noise6
let noise_white_uv = sqrt(onoise_total)/$g2*1e6
echo "noise_white_uv = $&noise_white_uv"

* input capacitance with the detector off
setplot ac1
alter vprec dc = 0
ac dec 10 1k 1g
let cin_off_ff = abs(imag(i(vcap_source)))/(2*pi*frequency)*1e15
meas ac cin_off find cin_off_ff at=1meg
echo "cin_off_ff = $&cin_off"
.endc
.end
