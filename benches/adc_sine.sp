whole converter, -1 dBFS sine on bin 13 of 32 with 134.2 kHz ripple
.include benches/rectifier.inc
.include benches/converter.inc

* supply ramp of 10 us, then the corner's mean
xrect vdd 0 rectifier mean={vdd} fripple=134.2k tramp=10u

* clk rises at 0.5 us + n T, rst_n is released at the end of the ramp
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 1.665666667u 3.333333333u)
vrst rst_n 0 pwl(0 0 10u 0 10.001u {vdd})

* -1 dBFS differential sine at 121.875 kHz, 0.55 V common mode, 1 kohm a side
vsignal_p source_p 0 sin(0.55 0.22282 121.875k)
vsignal_n source_n 0 sin(0.55 -0.22282 121.875k)
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

* calibration level of 480 LSB, 0.46875 V differential
vcal_p cal_p 0 0.784375
vcal_n cal_n 0 0.315625
rcal_p cal_p vcalp 1k
rcal_n cal_n vcaln 1k

vreference reference 0 {vref}
rreference reference vref_in 1k

* The controller calibrates until 40.5 us, and the 32nd code after it is
* registered at 147.17 us.
* The kit's MOS models are compiled Verilog-A, which ngspice restarts from the
* last failed iterate after a rejected Newton step, so a step that holds a
* whole latch flip or gate cascade can stop the run. The comparator, detector
* and pretimer load their self-timed nodes so that those edges outlast a step,
* and the step is limited to 0.8 ns.
.option klu
.control
set num_threads=1
save v(clk)
tran 10n 147.3u 0 0.8n
rusage time
.endc
.end
