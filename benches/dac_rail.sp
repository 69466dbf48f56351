dac bus gate rail, resistance and capacitance of its two kit devices and its time constant

* the rail resistor 10 mV below the supply, and the filter driven at 1 MHz
vsupply supply 0 1.2
vrail rail 0 1.19
xrail_resistor supply rail 0 rppd w=0.5u l=50u b=7
xrail_filter 0 drive cap_cmim w=26u l=26u
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
op
let rail_kohm = 0.01 / abs(i(vrail)) / 1e3
echo "rail_kohm = $&rail_kohm"

* The op plot's vectors are gone once ac runs, so the resistance goes on as text.
set kohm = $&rail_kohm
ac lin 1 1meg 1meg
let rail_pf = abs(imag(i(vdrive))) / (2 * pi * 1e6) * 1e12
let rail_tau_ns = $kohm * rail_pf
let attenuation = 1 / sqrt(1 + (2 * pi * 13.56e6 * rail_tau_ns * 1e-9)^2)
echo "rail_pf = $&rail_pf"
echo "rail_tau_ns = $&rail_tau_ns"
echo "ripple_share = $&attenuation"
.endc
.end
