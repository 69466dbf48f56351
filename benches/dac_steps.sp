dac bit steps with the pre-charge core and the sampler
.include benches/rectifier.inc
.include benches/dac_core.inc

* supply, one ramp, then a 25 mV step in the last period between the trip and bit 8
xrect supply 0 rectifier mean={vdd} ripple=0 tramp=10u
vstep vdd supply pwl(0 0 61.6u 0 61.61u 25m)

* sampler tracks while clk is high, pre-charge from the fifth period on
vsample sample_signal 0 pulse(0 {vdd} 0 1n 1n 1.66567u 3.333333u)
vprecharge precharge 0 pulse(0 {vdd} 16.666667u 1n 1n 1.66567u 3.333333u)

* In the first period a bench current puts 50 fC across the sampled nodes before
* bit 8 and again after the half bit, which weighs the capacitance for the span.
iweigh xn xp pwl(0 0 18.3667u 0 18.3677u 5u 18.3767u 5u 18.3777u 0
+ 19.6167u 0 19.6177u 5u 19.6267u 5u 19.6277u 0)

* bits, bit 8 first and one every 100 ns
* Period 1 and 12 hold the base pattern (bit 8 positive, every other bit negative),
* periods 2 to 11 each flip one bit of it from bit 8 to the half bit, period 0
* repeats it for the weighing and period 13 repeats period 3 with the supply step.
vpositive8 positive8 0 pwl(0 0
+ 18.4333u 0 18.4343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 21.7667u 0 21.7677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 28.4333u 0 28.4343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 31.7667u 0 31.7677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 35.1000u 0 35.1010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 38.4333u 0 38.4343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 41.7667u 0 41.7677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.1000u 0 45.1010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.4333u 0 48.4343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 51.7667u 0 51.7677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.1000u 0 55.1010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.4333u 0 58.4343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 61.7667u 0 61.7677u {vdd} 63.3333u {vdd} 63.3343u 0)
vpositive7 positive7 0 pwl(0 0
+ 28.5333u 0 28.5343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 61.8667u 0 61.8677u {vdd} 63.3333u {vdd} 63.3343u 0)
vpositive6 positive6 0 pwl(0 0
+ 31.9667u 0 31.9677u {vdd} 33.3333u {vdd} 33.3343u 0)
vpositive5 positive5 0 pwl(0 0
+ 35.4000u 0 35.4010u {vdd} 36.6667u {vdd} 36.6677u 0)
vpositive4 positive4 0 pwl(0 0
+ 38.8333u 0 38.8343u {vdd} 40.0000u {vdd} 40.0010u 0)
vpositive3 positive3 0 pwl(0 0
+ 42.2667u 0 42.2677u {vdd} 43.3333u {vdd} 43.3343u 0)
vpositive2 positive2 0 pwl(0 0
+ 45.7000u 0 45.7010u {vdd} 46.6667u {vdd} 46.6677u 0)
vpositive1 positive1 0 pwl(0 0
+ 49.1333u 0 49.1343u {vdd} 50.0000u {vdd} 50.0010u 0)
vpositive0 positive0 0 pwl(0 0
+ 52.5667u 0 52.5677u {vdd} 53.3333u {vdd} 53.3343u 0)
vpositivehalf positivehalf 0 pwl(0 0
+ 56.0000u 0 56.0010u {vdd} 56.6667u {vdd} 56.6677u 0)
vnegative8 negative8 0 pwl(0 0
+ 25.1000u 0 25.1010u {vdd} 26.6667u {vdd} 26.6677u 0)
vnegative7 negative7 0 pwl(0 0
+ 18.5333u 0 18.5343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 21.8667u 0 21.8677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 25.2000u 0 25.2010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 31.8667u 0 31.8677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 35.2000u 0 35.2010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 38.5333u 0 38.5343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 41.8667u 0 41.8677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.2000u 0 45.2010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.5333u 0 48.5343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 51.8667u 0 51.8677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.2000u 0 55.2010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.5333u 0 58.5343u {vdd} 60.0000u {vdd} 60.0010u 0)
vnegative6 negative6 0 pwl(0 0
+ 18.6333u 0 18.6343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 21.9667u 0 21.9677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 25.3000u 0 25.3010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 28.6333u 0 28.6343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 35.3000u 0 35.3010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 38.6333u 0 38.6343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 41.9667u 0 41.9677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.3000u 0 45.3010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.6333u 0 48.6343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 51.9667u 0 51.9677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.3000u 0 55.3010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.6333u 0 58.6343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 61.9667u 0 61.9677u {vdd} 63.3333u {vdd} 63.3343u 0)
vnegative5 negative5 0 pwl(0 0
+ 18.7333u 0 18.7343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.0667u 0 22.0677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 25.4000u 0 25.4010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 28.7333u 0 28.7343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 32.0667u 0 32.0677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 38.7333u 0 38.7343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.0667u 0 42.0677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.4000u 0 45.4010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.7333u 0 48.7343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.0667u 0 52.0677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.4000u 0 55.4010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.7333u 0 58.7343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.0667u 0 62.0677u {vdd} 63.3333u {vdd} 63.3343u 0)
vnegative4 negative4 0 pwl(0 0
+ 18.8333u 0 18.8343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.1667u 0 22.1677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 25.5000u 0 25.5010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 28.8333u 0 28.8343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 32.1667u 0 32.1677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 35.5000u 0 35.5010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 42.1667u 0 42.1677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.5000u 0 45.5010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.8333u 0 48.8343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.1667u 0 52.1677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.5000u 0 55.5010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.8333u 0 58.8343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.1667u 0 62.1677u {vdd} 63.3333u {vdd} 63.3343u 0)
vnegative3 negative3 0 pwl(0 0
+ 18.9333u 0 18.9343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.2667u 0 22.2677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 25.6000u 0 25.6010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 28.9333u 0 28.9343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 32.2667u 0 32.2677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 35.6000u 0 35.6010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 38.9333u 0 38.9343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 45.6000u 0 45.6010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.9333u 0 48.9343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.2667u 0 52.2677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.6000u 0 55.6010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.9333u 0 58.9343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.2667u 0 62.2677u {vdd} 63.3333u {vdd} 63.3343u 0)
vnegative2 negative2 0 pwl(0 0
+ 19.0333u 0 19.0343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.3667u 0 22.3677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 25.7000u 0 25.7010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 29.0333u 0 29.0343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 32.3667u 0 32.3677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 35.7000u 0 35.7010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 39.0333u 0 39.0343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.3667u 0 42.3677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 49.0333u 0 49.0343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.3667u 0 52.3677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.7000u 0 55.7010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 59.0333u 0 59.0343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.3667u 0 62.3677u {vdd} 63.3333u {vdd} 63.3343u 0)
vnegative1 negative1 0 pwl(0 0
+ 19.1333u 0 19.1343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.4667u 0 22.4677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 25.8000u 0 25.8010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 29.1333u 0 29.1343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 32.4667u 0 32.4677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 35.8000u 0 35.8010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 39.1333u 0 39.1343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.4667u 0 42.4677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.8000u 0 45.8010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 52.4667u 0 52.4677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.8000u 0 55.8010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 59.1333u 0 59.1343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.4667u 0 62.4677u {vdd} 63.3333u {vdd} 63.3343u 0)
vnegative0 negative0 0 pwl(0 0
+ 19.2333u 0 19.2343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.5667u 0 22.5677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 25.9000u 0 25.9010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 29.2333u 0 29.2343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 32.5667u 0 32.5677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 35.9000u 0 35.9010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 39.2333u 0 39.2343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.5667u 0 42.5677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.9000u 0 45.9010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 49.2333u 0 49.2343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 55.9000u 0 55.9010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 59.2333u 0 59.2343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.5667u 0 62.5677u {vdd} 63.3333u {vdd} 63.3343u 0)
vnegativehalf negativehalf 0 pwl(0 0
+ 19.3333u 0 19.3343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.6667u 0 22.6677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 26.0000u 0 26.0010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 29.3333u 0 29.3343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 32.6667u 0 32.6677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 36.0000u 0 36.0010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 39.3333u 0 39.3343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.6667u 0 42.6677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 46.0000u 0 46.0010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 49.3333u 0 49.3343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.6667u 0 52.6677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 59.3333u 0 59.3343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.6667u 0 62.6677u {vdd} 63.3333u {vdd} 63.3343u 0)

.option klu
.control
set num_threads=1
save v(xp) v(xn) v(vcap)
tran 10n 63u
let vd = v(xp) - v(xn)

* bus before the first connection and the difference after the last, each period
let period = 10u/3
let first = 50u/3
let bus = vector(14)
let final = vector(14)
let p = 0
while p < 14
  let t_bus = first + p*period + 1.55u
  let t_final = first + p*period + 2.9u
  meas tran bus_now find v(vcap) at=$&t_bus
  meas tran final_now find vd at=$&t_final
  let bus[$&p] = bus_now
  let final[$&p] = final_now
  let p = p + 1
end

* differences scaled to the bus of period 1, so that each period holds the same charge
let norm = final*bus[1]/bus
let base = (norm[1] + norm[12])/2
let repeat_lsb = 0

* bit weights in volts, from each flip against the base
let nominal = vector(10)
let weight = vector(10)
let k = 0
while k < 10
  let nominal[$&k] = 2^(8-k)
  let weight[$&k] = (norm[$&k+2] - base)/2
  let k = k + 1
end
let nominal[9] = 0.5
let weight[0] = -weight[0]

* best-fit gain, then the worst bit or carry from binary counting
let gain = mean(weight*nominal)/mean(nominal*nominal)
let bit_error = weight/gain - nominal
let worst = vecmax(abs(bit_error))
let k = 0
while k < 9
  let rest = 0
  let j = k + 1
  while j < 10
    let rest = rest + weight[$&j]
    let j = j + 1
  end
  let carry = (weight[$&k] - rest)/gain - 0.5
  echo "carry $&k = $&carry"
  if abs(carry) gt worst
    let worst = abs(carry)
  end
  let k = k + 1
end
print bit_error
let bit_error_lsb = worst
let repeat_lsb = (norm[12] - norm[1])/gain

* span from the weighing in period 0
meas tran sampled_before find vd at=18.36u
meas tran sampled_after find vd at=18.40u
meas tran connected_before find vd at=19.61u
meas tran connected_after find vd at=19.65u
let span = mean(weight)*length(weight)*(sampled_after - sampled_before)/(0.5*(connected_after - connected_before))

* supply step, period 13 against period 3
let supply_lsb = (norm[13] - norm[3])/gain
let bus_v = bus[1]
let lsb_mv = gain*1e3

echo "bus_v = $&bus_v"
echo "lsb_mv = $&lsb_mv"
echo "repeat_lsb = $&repeat_lsb"
echo "bit_error_lsb = $&bit_error_lsb"
echo "span = $&span"
echo "supply_lsb = $&supply_lsb"
rusage totcputime
.endc
.end
