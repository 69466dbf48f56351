comparator threshold and trim step on the held sampled nodes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param common=0.55
.param vd=0
.param code5=1 code4=0 code3=0 code2=0 code1=0 code0=0
.param opening=5n
.csparam vdd_c={vdd}
.csparam opening_c={opening}

* flat supply through the rectifier's source resistance
vsupply source 0 dc {vdd}
rsource source vdd 10
* rest of the converter on vdd, as in comparator_block
cother vdd 0 1p

* input through 1 kohm a side
vinp sourcep 0 {common + vd/2}
vinn sourcen 0 {common - vd/2}
rinp sourcep vinp 1k
rinn sourcen vinn 1k
vcal calibration 0 {common}
rcalp calibration vcalp 1k
rcaln calibration vcaln 1k

* sampler tracks from the operating point and opens as the comparator is enabled
vsample sample_signal 0 pwl(0 {vdd} {opening} {vdd} {opening + 1n} 0)
xsampler vdd 0 vinp vinn vcalp vcaln xp xn sample_signal 0 0 0 sampler

* logic inputs with 1 ns edges
ven en 0 pwl(0 0 {opening} 0 {opening + 1n} {vdd})
vtrim5 trim5 0 dc {vdd*code5}
vtrim4 trim4 0 dc {vdd*code4}
vtrim3 trim3 0 dc {vdd*code3}
vtrim2 trim2 0 dc {vdd*code2}
vtrim1 trim1 0 dc {vdd*code1}
vtrim0 trim0 0 dc {vdd*code0}

xcomparator vdd 0 xp xn en trim5 trim4 trim3 trim2 trim1 trim0 icomp ready dec 0 comparator

* The delay ramp's current does not enter the first decision, so icomp is left
* to the comparator's own mirror diode and the bias is not simulated here.

* wire loads as in the analog top
cwire_xp xp 0 20f
cwire_xn xn 0 20f
cwire_icomp icomp 0 10f
cwire_ready ready 0 5f
cwire_dec dec 0 5f

.control
set num_threads=1

* Vectors made before the first analysis live in the constant plot, so every
* value that a loop carries across analyses is made here.
let half = vdd_c / 2
let read_decision = opening_c + 33n
let bottom = 0
let top = 0
let held_top = 0
let held_bottom = 0
let above_count = 0
let below_count = 0
let threshold_input = 0
let iteration = 0
let iterations = 0

* threshold on xp - xn, by bisection on the input with the decision read 33 ns after the opening
* The difference is read on the held nodes as the first evaluation starts, so the
* sampler's own offset does not enter the threshold. Within about 60 uV of the
* threshold the simulated decision goes either way whatever the input, so the
* search stops at about 20 uV and the trim step is taken over the whole range.
foreach code 32 0 63
  let bit5 = floor($code / 32)
  let rest = $code - 32 * bit5
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  alterparam code5 = $&bit5
  alterparam code4 = $&bit4
  alterparam code3 = $&bit3
  alterparam code2 = $&bit2
  alterparam code1 = $&bit1
  alterparam code0 = $&bit0

  * code 32 searches 24 mV, codes 0 and 63 8 mV on their side of it
  if $code = 32
    let bottom = -12e-3
    let top = 12e-3
    let iterations = 10
  end
  if $code = 0
    let bottom = threshold_input - 10e-3
    let top = threshold_input - 2e-3
    let iterations = 9
  end
  if $code = 63
    let bottom = threshold_input + 2e-3
    let top = threshold_input + 10e-3
    let iterations = 9
  end
  let above_count = 0
  let below_count = 0
  let iteration = 0
  while iteration < iterations
    let guess = (bottom + top) / 2
    alterparam vd = $&guess
    reset
    tran 0.1n 40n
    meas tran clock_rise when v(xcomparator.clock)=$&half rise=1 td=$&opening_c
    let before = clock_rise - 0.5n
    meas tran held_p find v(xp) at=$&before
    meas tran held_n find v(xn) at=$&before
    meas tran decision find v(dec) at=$&read_decision
    meas tran decided find v(ready) at=$&read_decision

    * an evaluation still open at the read leaves a line that the script can't read
    if decided < half
      echo "comparator_threshold_$code = undecided at $&guess"
    end
    if decision > half
      let top = (bottom + top) / 2
      let held_top = held_p - held_n
      let above_count = above_count + 1
    else
      let bottom = (bottom + top) / 2
      let held_bottom = held_p - held_n
      let below_count = below_count + 1
    end
    let iteration = iteration + 1
  end
  if $code = 32
    let threshold_input = (bottom + top) / 2
  end

  * a search that stayed on one side leaves a line that the script can't read
  if above_count * below_count gt 0
    let threshold = (held_top + held_bottom) / 2
    echo "comparator_threshold_$code = $&threshold"
  else
    echo "comparator_threshold_$code = unbracketed"
  end
end

rusage time
.endc
.end
