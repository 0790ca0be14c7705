* Turvel step bench: 1.6 V at the reservoir, gain 8
* ----------------------------------------------------------------------------
* step.sp    Settling of rising and falling steps at res
* ----------------------------------------------------------------------------
* Each 0.2 V input step starts on a rising edge of sample and is judged inside
* that 2.5 us track window, with Cres and the 4 pF both connected.

.param gain = 8
.param tolerance = 1.6m
vsource source 0 pwl(0 1.1 20u 1.1 20.005u 1.3 40u 1.3 40.005u 1.1)
vclock  clocksource 0 pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran 5n 50u 0 5n

.control
run

* ---- rising step at 20 us --------------------------------------------------
meas tran risefinal find v(res) at=29.9u
let outside = (abs(v(res) - risefinal) gt 1.6m) * (time ge 20u) * (time le 22.5u)
let risesettle = vecmax(outside * (time - 20u))

* ---- falling step at 40 us -------------------------------------------------
meas tran fallfinal find v(res) at=49.9u
let outside = (abs(v(res) - fallfinal) gt 1.6m) * (time ge 40u) * (time le 42.5u)
let fallsettle = vecmax(outside * (time - 40u))

let rise_us   = risesettle * 1e6
let fall_us   = fallsettle * 1e6
let settle_us = rise_us
if fall_us > rise_us
  let settle_us = fall_us
end
let swing_v = risefinal - fallfinal
print rise_us fall_us settle_us swing_v
.endc
.end
