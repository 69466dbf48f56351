whole converter, trim and calibration, then eight DC levels with 13.56 MHz ripple
.include benches/rectifier.inc
.include benches/converter.inc

* supply ramp of 10 us, then the corner's mean
xrect vdd 0 rectifier mean={vdd} fripple=13.56meg tramp=10u

* clk rises at 0.5 us + n T, rst_n is released at the end of the ramp
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 1.665666667u 3.333333333u)
vrst rst_n 0 pwl(0 0 10u 0 10.001u {vdd})

* one level a period from period 17, each changed at the falling edge before it,
* then one period with vref forced high and one more at the same level
vsignal_p source_p 0 pwl(0.000000u 0.799500 58.833333u 0.799500 58.843333u 0.300500 62.166667u 0.300500 62.176667u 0.706250 65.500000u 0.706250 65.510000u 0.393750 68.833333u 0.393750 68.843333u 0.643750 72.166667u 0.643750 72.176667u 0.456250 75.500000u 0.456250 75.510000u 0.581250 78.833333u 0.581250 78.843333u 0.518750 82.166667u 0.518750 82.176667u 0.675000 85.500000u 0.675000 85.510000u 0.675000)
vsignal_n source_n 0 pwl(0.000000u 0.300500 58.833333u 0.300500 58.843333u 0.799500 62.166667u 0.799500 62.176667u 0.393750 65.500000u 0.393750 65.510000u 0.706250 68.833333u 0.706250 68.843333u 0.456250 72.166667u 0.456250 72.176667u 0.643750 75.500000u 0.643750 75.510000u 0.518750 78.833333u 0.518750 78.843333u 0.581250 82.166667u 0.581250 82.176667u 0.425000 85.500000u 0.425000 85.510000u 0.425000)
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

* calibration level of 480 LSB, 0.46875 V differential
vcal_p cal_p 0 0.784375
vcal_n cal_n 0 0.315625
rcal_p cal_p vcalp 1k
rcal_n cal_n vcaln 1k

* vref held high through the high half of period 25, so that its pre-charge never trips
vreference reference 0 pwl(0.000000u {vref} 83.833333u {vref} 83.843333u 0.9 85.500000u 0.9 85.510000u {vref})
rreference reference vref_in 1k

.option method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(cal_done) v(late) v(timeout)
+ v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8) v(raw9) v(raw10) v(clk) v(ready)
tran 10n 91.100u
wrdata codes.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(cal_done) v(late) v(timeout)
wrdata raw.txt v(raw0) v(raw1) v(raw2) v(raw3) v(raw4) v(raw5) v(raw6) v(raw7) v(raw8) v(raw9) v(raw10)
wrdata ready.txt v(clk) v(ready)
rusage totcputime
.endc
.end
