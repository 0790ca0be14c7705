* Turvel overload bench: recovery from either rail at gain 8
* ----------------------------------------------------------------------------
* overload.sp    Recovery after 20 us against each rail
* ----------------------------------------------------------------------------
* The input is driven 0.35 V above and below vref for 20 us, so that amp asks
* for 4.0 V and -1.6 V, and returns to 0.1 V from vref on a rising edge of
* sample. Each recovery is judged inside its 2.5 us track window. The distance
* of amp from its rail at the end of each overload shows that it saturated.

.param gain = 8
vsource source      0 pwl(0 1.3 10u 1.3 10.005u 1.55 30u 1.55 30.005u 1.3
+                         50u 1.3 50.005u 0.85 70u 0.85 70.005u 1.1)
vclock  clocksource 0 pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran 5n 80u 0 5n

.control
run

* ---- against the upper rail -----------------------------------------------------
meas tran highamp   find v(xdut.amp) at=29.99u
meas tran highrail  find v(vdd) at=29.99u
meas tran highfinal find v(res) at=39.9u
let outside = (abs(v(res) - highfinal) gt 1.6m) * (time ge 30u) * (time le 32.5u)
let high_us = vecmax(outside * (time - 30u)) * 1e6
let high_gap_v = highrail - highamp

* ---- against the lower rail -----------------------------------------------------
meas tran lowamp   find v(xdut.amp) at=69.99u
meas tran lowfinal find v(res) at=79.9u
let outside = (abs(v(res) - lowfinal) gt 1.6m) * (time ge 70u) * (time le 72.5u)
let low_us = vecmax(outside * (time - 70u)) * 1e6
let low_gap_v = lowamp

* ---- worse direction ----------------------------------------------------------
let recover_us = high_us
if low_us > high_us
  let recover_us = low_us
end
let rail_gap_v = high_gap_v
if low_gap_v > high_gap_v
  let rail_gap_v = low_gap_v
end
let high_v = highfinal
let low_v  = lowfinal
print high_us low_us recover_us high_gap_v low_gap_v rail_gap_v high_v low_v
.endc
.end
