dac bit steps with the pre-charge core and the sampler
.include benches/rectifier.inc
.include benches/dac_core.inc

* supply, one ramp, then a 25 mV step in period 14 between the trip and bit 8
xrect supply 0 rectifier mean={vdd} ripple=0 tramp=10u
vstep vdd supply pwl(0 0 64.933u 0 64.943u 25m 66.4u 25m 66.41u 0)

* pre-charge from the fifth period on, while clk is high, for periods 0 to 15
* Period 15 has no rising edge at its end, so that its bits can wait 250 ns apart.
vprecharge precharge 0 pulse(0 {vdd} 16.666667u 1n 1n 1.66567u 3.333333u 16)

* In the first period a bench current puts 50 fC across the sampled nodes before
* bit 8 and again after the half bit, which weighs the capacitance for the span.
iweigh xn xp pwl(0 0 18.3667u 0 18.3677u 5u 18.3767u 5u 18.3777u 0
+ 19.6167u 0 19.6177u 5u 19.6267u 5u 19.6277u 0)

* sampler, the signal at zero in every period but the three on the calibration level
* No sampling edge falls in the supply ramp, because the first one stopped the run there.
vsample sample_signal 0 pwl(0 0
+ 10.0000u 0 10.0010u {vdd} 11.6667u {vdd} 11.6677u 0
+ 13.3333u 0 13.3343u {vdd} 15.0000u {vdd} 15.0010u 0
+ 16.6667u 0 16.6677u {vdd} 18.3333u {vdd} 18.3343u 0
+ 20.0000u 0 20.0010u {vdd} 21.6667u {vdd} 21.6677u 0
+ 23.3333u 0 23.3343u {vdd} 25.0000u {vdd} 25.0010u 0
+ 33.3333u 0 33.3343u {vdd} 35.0000u {vdd} 35.0010u 0
+ 36.6667u 0 36.6677u {vdd} 38.3333u {vdd} 38.3343u 0
+ 40.0000u 0 40.0010u {vdd} 41.6667u {vdd} 41.6677u 0
+ 43.3333u 0 43.3343u {vdd} 45.0000u {vdd} 45.0010u 0
+ 46.6667u 0 46.6677u {vdd} 48.3333u {vdd} 48.3343u 0
+ 50.0000u 0 50.0010u {vdd} 51.6667u {vdd} 51.6677u 0
+ 53.3333u 0 53.3343u {vdd} 55.0000u {vdd} 55.0010u 0
+ 56.6667u 0 56.6677u {vdd} 58.3333u {vdd} 58.3343u 0
+ 60.0000u 0 60.0010u {vdd} 61.6667u {vdd} 61.6677u 0
+ 66.6667u 0 66.6677u {vdd} 68.3333u {vdd} 68.3343u 0)
vcalibrate sample_cal 0 pwl(0 0
+ 26.6667u 0 26.6677u {vdd} 28.3333u {vdd} 28.3343u 0
+ 30.0000u 0 30.0010u {vdd} 31.6667u {vdd} 31.6677u 0
+ 63.3333u 0 63.3343u {vdd} 65.0000u {vdd} 65.0010u 0)

* bits, bit 8 first and one every 100 ns
* The base pattern (bit 8 positive, every other bit negative) is held in periods
* 0, 1 and 13, and its negation in period 2. Periods 5 to 12 each flip one bit of
* it from bit 6 to the half bit. A charged plate can't meet a node far above the
* common mode at slow_cold, so bits 8 and 7 are told apart with the calibration
* level (256 LSB, xp low) sampled in periods 3, 4 and 14: bit 7 positive and the
* rest negative, then bit 7 negative and the rest positive. Period 14 repeats
* period 3 with the supply step. Period 15 repeats the base pattern with the
* bits 250 ns apart, so that each bit's settling can be read against its end.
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
+ 61.7667u 0 61.7677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 65.1000u 0 65.1010u {vdd} 66.6667u {vdd} 66.6677u 0
+ 68.4333u 0 68.4343u {vdd})
vpositive7 positive7 0 pwl(0 0
+ 25.2000u 0 25.2010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 28.5333u 0 28.5343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 65.2000u 0 65.2010u {vdd} 66.6667u {vdd} 66.6677u 0)
vpositive6 positive6 0 pwl(0 0
+ 25.3000u 0 25.3010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 31.9667u 0 31.9677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 35.3000u 0 35.3010u {vdd} 36.6667u {vdd} 36.6677u 0)
vpositive5 positive5 0 pwl(0 0
+ 25.4000u 0 25.4010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 32.0667u 0 32.0677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 38.7333u 0 38.7343u {vdd} 40.0000u {vdd} 40.0010u 0)
vpositive4 positive4 0 pwl(0 0
+ 25.5000u 0 25.5010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 32.1667u 0 32.1677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 42.1667u 0 42.1677u {vdd} 43.3333u {vdd} 43.3343u 0)
vpositive3 positive3 0 pwl(0 0
+ 25.6000u 0 25.6010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 32.2667u 0 32.2677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 45.6000u 0 45.6010u {vdd} 46.6667u {vdd} 46.6677u 0)
vpositive2 positive2 0 pwl(0 0
+ 25.7000u 0 25.7010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 32.3667u 0 32.3677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 49.0333u 0 49.0343u {vdd} 50.0000u {vdd} 50.0010u 0)
vpositive1 positive1 0 pwl(0 0
+ 25.8000u 0 25.8010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 32.4667u 0 32.4677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 52.4667u 0 52.4677u {vdd} 53.3333u {vdd} 53.3343u 0)
vpositive0 positive0 0 pwl(0 0
+ 25.9000u 0 25.9010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 32.5667u 0 32.5677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 55.9000u 0 55.9010u {vdd} 56.6667u {vdd} 56.6677u 0)
vpositivehalf positivehalf 0 pwl(0 0
+ 26.0000u 0 26.0010u {vdd} 26.6667u {vdd} 26.6677u 0
+ 32.6667u 0 32.6677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 59.3333u 0 59.3343u {vdd} 60.0000u {vdd} 60.0010u 0)
vnegative8 negative8 0 pwl(0 0
+ 25.1000u 0 25.1010u {vdd} 26.6667u {vdd} 26.6677u 0)
vnegative7 negative7 0 pwl(0 0
+ 18.5333u 0 18.5343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 21.8667u 0 21.8677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 31.8667u 0 31.8677u {vdd} 33.3333u {vdd} 33.3343u 0
+ 35.2000u 0 35.2010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 38.5333u 0 38.5343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 41.8667u 0 41.8677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.2000u 0 45.2010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.5333u 0 48.5343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 51.8667u 0 51.8677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.2000u 0 55.2010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.5333u 0 58.5343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 61.8667u 0 61.8677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 68.6833u 0 68.6843u {vdd})
vnegative6 negative6 0 pwl(0 0
+ 18.6333u 0 18.6343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 21.9667u 0 21.9677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 28.6333u 0 28.6343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 38.6333u 0 38.6343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 41.9667u 0 41.9677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.3000u 0 45.3010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.6333u 0 48.6343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 51.9667u 0 51.9677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.3000u 0 55.3010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.6333u 0 58.6343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 61.9667u 0 61.9677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 65.3000u 0 65.3010u {vdd} 66.6667u {vdd} 66.6677u 0
+ 68.9333u 0 68.9343u {vdd})
vnegative5 negative5 0 pwl(0 0
+ 18.7333u 0 18.7343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.0667u 0 22.0677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 28.7333u 0 28.7343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 35.4000u 0 35.4010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 42.0667u 0 42.0677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.4000u 0 45.4010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.7333u 0 48.7343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.0667u 0 52.0677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.4000u 0 55.4010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.7333u 0 58.7343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.0667u 0 62.0677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 65.4000u 0 65.4010u {vdd} 66.6667u {vdd} 66.6677u 0
+ 69.1833u 0 69.1843u {vdd})
vnegative4 negative4 0 pwl(0 0
+ 18.8333u 0 18.8343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.1667u 0 22.1677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 28.8333u 0 28.8343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 35.5000u 0 35.5010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 38.8333u 0 38.8343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 45.5000u 0 45.5010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 48.8333u 0 48.8343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.1667u 0 52.1677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.5000u 0 55.5010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.8333u 0 58.8343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.1667u 0 62.1677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 65.5000u 0 65.5010u {vdd} 66.6667u {vdd} 66.6677u 0
+ 69.4333u 0 69.4343u {vdd})
vnegative3 negative3 0 pwl(0 0
+ 18.9333u 0 18.9343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.2667u 0 22.2677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 28.9333u 0 28.9343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 35.6000u 0 35.6010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 38.9333u 0 38.9343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.2667u 0 42.2677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 48.9333u 0 48.9343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.2667u 0 52.2677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.6000u 0 55.6010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 58.9333u 0 58.9343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.2667u 0 62.2677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 65.6000u 0 65.6010u {vdd} 66.6667u {vdd} 66.6677u 0
+ 69.6833u 0 69.6843u {vdd})
vnegative2 negative2 0 pwl(0 0
+ 19.0333u 0 19.0343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.3667u 0 22.3677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 29.0333u 0 29.0343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 35.7000u 0 35.7010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 39.0333u 0 39.0343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.3667u 0 42.3677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.7000u 0 45.7010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 52.3667u 0 52.3677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 55.7000u 0 55.7010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 59.0333u 0 59.0343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.3667u 0 62.3677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 65.7000u 0 65.7010u {vdd} 66.6667u {vdd} 66.6677u 0
+ 69.9333u 0 69.9343u {vdd})
vnegative1 negative1 0 pwl(0 0
+ 19.1333u 0 19.1343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.4667u 0 22.4677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 29.1333u 0 29.1343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 35.8000u 0 35.8010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 39.1333u 0 39.1343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.4667u 0 42.4677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.8000u 0 45.8010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 49.1333u 0 49.1343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 55.8000u 0 55.8010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 59.1333u 0 59.1343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.4667u 0 62.4677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 65.8000u 0 65.8010u {vdd} 66.6667u {vdd} 66.6677u 0
+ 70.1833u 0 70.1843u {vdd})
vnegative0 negative0 0 pwl(0 0
+ 19.2333u 0 19.2343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.5667u 0 22.5677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 29.2333u 0 29.2343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 35.9000u 0 35.9010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 39.2333u 0 39.2343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.5667u 0 42.5677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 45.9000u 0 45.9010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 49.2333u 0 49.2343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.5667u 0 52.5677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 59.2333u 0 59.2343u {vdd} 60.0000u {vdd} 60.0010u 0
+ 62.5667u 0 62.5677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 65.9000u 0 65.9010u {vdd} 66.6667u {vdd} 66.6677u 0
+ 70.4333u 0 70.4343u {vdd})
vnegativehalf negativehalf 0 pwl(0 0
+ 19.3333u 0 19.3343u {vdd} 20.0000u {vdd} 20.0010u 0
+ 22.6667u 0 22.6677u {vdd} 23.3333u {vdd} 23.3343u 0
+ 29.3333u 0 29.3343u {vdd} 30.0000u {vdd} 30.0010u 0
+ 36.0000u 0 36.0010u {vdd} 36.6667u {vdd} 36.6677u 0
+ 39.3333u 0 39.3343u {vdd} 40.0000u {vdd} 40.0010u 0
+ 42.6667u 0 42.6677u {vdd} 43.3333u {vdd} 43.3343u 0
+ 46.0000u 0 46.0010u {vdd} 46.6667u {vdd} 46.6677u 0
+ 49.3333u 0 49.3343u {vdd} 50.0000u {vdd} 50.0010u 0
+ 52.6667u 0 52.6677u {vdd} 53.3333u {vdd} 53.3343u 0
+ 56.0000u 0 56.0010u {vdd} 56.6667u {vdd} 56.6677u 0
+ 62.6667u 0 62.6677u {vdd} 63.3333u {vdd} 63.3343u 0
+ 66.0000u 0 66.0010u {vdd} 66.6667u {vdd} 66.6677u 0
+ 70.6833u 0 70.6843u {vdd})

* A bit step of 1 LSB is 0.45 mV on the sampled nodes, about what reltol 1e-3 allows
* on them, so this block bench runs with gear and tighter tolerances.
.option klu method=gear reltol=1e-4 chgtol=1e-16
.csparam vdd_c={vdd}
.control
set num_threads=1
save v(xp) v(xn) v(vcap) v(xdac.charged8) v(xdac.reset)
tran 10n 70.95u 0 0.5n
let vd = v(xp) - v(xn)

* bus before the first connection and the difference after the last, each period
let period = 10u/3
let first = 50u/3
let bus = vector(15)
let final = vector(15)
let p = 0
while p < 15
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
let base = (norm[1] + norm[13])/2

* bit weights in volts, bits 6 to the half bit from each flip against the base
let nominal = vector(10)
let weight = vector(10)
let rest = 0
let k = 0
while k < 10
  let nominal[$&k] = 2^(8-k)
  if k gt 1
    let weight[$&k] = (norm[$&k+3] - base)/2
    let rest = rest + weight[$&k]
  end
  let k = k + 1
end
let nominal[9] = 0.5

* bit 7 from the two calibration periods, bit 8 from the base and its negation
let weight[1] = (norm[3] - norm[4])/2 + rest
let weight[0] = (base - norm[2])/2 + weight[1] + rest

* best-fit gain, then the worst bit or carry from binary counting
let gain = mean(weight*nominal)/mean(nominal*nominal)
let bit_error = weight/gain - nominal
let worst = vecmax(abs(bit_error))
let worst_carry = 0
let k = 0
while k < 9
  let below = 0
  let j = k + 1
  while j < 10
    let below = below + weight[$&j]
    let j = j + 1
  end
  let carry = (weight[$&k] - below)/gain - 0.5
  let step = bit_error[$&k]
  let bit = 8 - k
  echo "bit_{$&bit}_error_lsb = $&step"
  echo "carry_{$&bit}_lsb = $&carry"
  if abs(carry) gt worst
    let worst = abs(carry)
  end
  if abs(carry) gt worst_carry
    let worst_carry = abs(carry)
  end
  let k = k + 1
end
let bit_error_lsb = worst
let carry_lsb = worst_carry
let repeat_lsb = (norm[13] - norm[1])/gain

* span from the weighing in period 0
meas tran sampled_before find vd at=18.36u
meas tran sampled_after find vd at=18.40u
meas tran connected_before find vd at=19.61u
meas tran connected_after find vd at=19.65u
let span = mean(weight)*length(weight)*(sampled_after - sampled_before)/(0.5*(connected_after - connected_before))

* supply step, period 14 against period 3
let supply_lsb = (norm[14] - norm[3])/gain
let bus_v = bus[1]
let lsb_mv = gain*1e3

echo "bus_v = $&bus_v"
echo "lsb_mv = $&lsb_mv"
echo "repeat_lsb = $&repeat_lsb"
echo "bit_error_lsb = $&bit_error_lsb"
echo "span = $&span"
echo "supply_lsb = $&supply_lsb"
echo "carry_lsb = $&carry_lsb"

* settling in period 15, against the difference just before the next bit
* residue_K_T is what is left on xp - xn T ns after bit K connects, and
* settle_K_ns the last time that it exceeds 1/4 LSB.
let connect = 68.4333u
let k = 0
while k < 10
  let t_settled = connect + 245n
  meas tran settled find vd at=$&t_settled
  foreach delay 60 80 100
    let t_read = connect + $delay*1e-9
    meas tran reading find vd at=$&t_read
    let residue = abs((reading - settled)/gain)
    if k < 9
      let bit = 8 - k
      echo "residue_{$&bit}_{$delay}ns_lsb = $&residue"
    else
      echo "residue_half_{$delay}ns_lsb = $&residue"
    end
  end
  let window = (time ge connect) * (time le t_settled)
  let unsettled = window * (abs(vd - settled) gt abs(0.25*gain))
  let settle_ns = (vecmax(unsettled*time) - connect)*1e9
  if vecmax(unsettled) lt 0.5
    let settle_ns = 0
  end
  if k < 9
    let bit = 8 - k
    echo "settle_{$&bit}_ns = $&settle_ns"
  else
    echo "settle_half_ns = $&settle_ns"
  end
  let connect = connect + 250n
  let k = k + 1
end

* bus and bit 8's plate at the end of each reset that follows a conversion, worst magnitude
* The reset's own turn-off charge leaves both a little below ground.
let half_vdd = vdd_c/2
let reset_bus_mv = 0
let reset_plate8_mv = 0
let p = 1
while p < 16
  let t_from = first + p*period - 10n
  meas tran reset_end when v(xdac.reset)=$&half_vdd fall=1 from=$&t_from
  meas tran bus_end find v(vcap) at=$&reset_end
  meas tran plate_end find v(xdac.charged8) at=$&reset_end
  if abs(bus_end)*1e3 gt reset_bus_mv
    let reset_bus_mv = abs(bus_end)*1e3
  end
  if abs(plate_end)*1e3 gt reset_plate8_mv
    let reset_plate8_mv = abs(plate_end)*1e3
  end
  let p = p + 1
end
echo "reset_bus_mv = $&reset_bus_mv"
echo "reset_plate8_mv = $&reset_plate8_mv"
rusage totcputime
.endc
.end
