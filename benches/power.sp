whole converter at its mean supply with 134.2 kHz ripple, calibration and three conversions at mid-scale, for the supply power
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/rectifier.inc
.include $ROOT/benches/converter.inc

* The supply starts at its mean, so the run begins from the operating point and
* not from a ramp, because the bias needs no start-up here.
xrect vdd 0 rectifier mean={vdd} initial={vdd} fripple=134.2k tramp=1u

* clk rises at 0.5 us + n T, rst_n is released before the first rising edge
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 1.665666667u 3.333333333u)
vrst rst_n 0 pwl(0 0 0.2u 0 0.201u {vdd})

* The controller waits three periods, discards one, trims in two and
* calibrates in four, so the periods from 30.5 us to 40.5 us convert the
* mid-scale input.
vsignal_p source_p 0 0.55
vsignal_n source_n 0 0.55
rsource_p source_p vinp 1k
rsource_n source_n vinn 1k

* calibration level of 480 LSB, 0.46875 V differential
vcal_p cal_p 0 0.784375
vcal_n cal_n 0 0.315625
rcal_p cal_p vcalp 1k
rcal_n cal_n vcaln 1k

vreference reference 0 {vref}
rreference reference vref_in 1k

* The step limit of 0.8 ns is the converter benches' own (see adc_dc).
.option klu
.control
set num_threads=1
save v(vdd) i(v.xrect.vmean)
tran 10n 40.6u 0 0.8n
wrdata supply.txt v(vdd) i(v.xrect.vmean)
eprvcd logic_clk logic_rst_n logic_ready logic_dec logic_pre_done > inputs.vcd
rusage time
.endc
.end
