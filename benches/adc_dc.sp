whole converter, trim and calibration, eight DC levels, a short pre-charge and its recovery, with 13.56 MHz ripple
.include benches/rectifier.inc
.include benches/converter.inc

* supply ramp of 10 us, then the corner's mean
xrect vdd 0 rectifier mean={vdd} fripple=13.56meg tramp=10u

* clk rises at 0.5 us + n T, rst_n is released at the end of the ramp
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 1.665666667u 3.333333333u)
vrst rst_n 0 pwl(0 0 10u 0 10.001u {vdd})

* The controller calibrates until 40.5 us, so the first level is sampled in the
* period that starts there. Each level is set 100 ns after the falling edge that
* ends the sample before it, once the sampler has opened. The ninth period
* samples -0.375 V with its pre-charge held short, and the tenth converts 0.25 V,
* which differs from both levels before it, so a code left standing shows.
vsignal_p source_p 0 pwl(0.0000u 0.799500 42.2667u 0.799500 42.2767u 0.300500 45.6000u 0.300500 45.6100u 0.706250 48.9333u 0.706250
+ 48.9433u 0.393750 52.2667u 0.393750 52.2767u 0.643750 55.6000u 0.643750 55.6100u 0.456250 58.9333u 0.456250
+ 58.9433u 0.581250 62.2667u 0.581250 62.2767u 0.518750 65.6000u 0.518750 65.6100u 0.362500 68.9333u 0.362500
+ 68.9433u 0.675000)
vsignal_n source_n 0 pwl(0.0000u 0.300500 42.2667u 0.300500 42.2767u 0.799500 45.6000u 0.799500 45.6100u 0.393750 48.9333u 0.393750
+ 48.9433u 0.706250 52.2667u 0.706250 52.2767u 0.456250 55.6000u 0.456250 55.6100u 0.643750 58.9333u 0.643750
+ 58.9433u 0.518750 62.2667u 0.518750 62.2767u 0.581250 65.6000u 0.581250 65.6100u 0.737500 68.9333u 0.737500
+ 68.9433u 0.425000)
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

* calibration level of 480 LSB, 0.46875 V differential
vcal_p cal_p 0 0.784375
vcal_n cal_n 0 0.315625
rcal_p cal_p vcalp 1k
rcal_n cal_n vcaln 1k

vreference reference 0 {vref}
rreference reference vref_in 1k

* A mirror sinks 1 uA from the DAC bus through the high half of the ninth period,
* as much as IchL gives, so its pre-charge stays short of vref until the falling
* edge ends it. It reaches the bus by its name inside the analog top.
isink_reference 0 sink_gate pwl(0 0 67.1u 0 67.11u 1u 68.87u 1u 68.88u 0)
rsink_gate sink_gate 0 10meg
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink xadc.vcap sink_gate 0 0 sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* The kit's MOS models are compiled Verilog-A, which ngspice restarts from the
* last failed iterate after a rejected Newton step, so a step that holds a
* whole latch flip or gate cascade can stop the run. The comparator, detector
* and pretimer load their self-timed nodes so that those edges outlast a step,
* and the step is limited to 0.6 ns. At 0.8 ns the run at fast_hot stopped at
* the falling clk edge at 48.8 us, and one at ff, 1.32 V, 0 C stopped at 10.6 us.
.option klu
.control
set num_threads=1
save v(clk) v(xadc.vcap) v(pre_done)
tran 10n 74u 0 0.6n
rusage time
.endc
.end
