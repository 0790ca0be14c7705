* Turvel wake bench: enable to a settled res at gain 8
* ----------------------------------------------------------------------------
* wake.sp    Wake-up after a long or a short power-down
* ----------------------------------------------------------------------------
* Enable rises at 20 us after a power-down of length pause. A pause of 20 us or
* more starts the run in power-down, so its operating point stands for a long
* power-down. The sampler tracks throughout, because with the clock running
* the figure would be set by where enable falls in the clock period.

.param gain   = 8
.param target = 2.0
.param pause  = 200n
.param wakeat = 20u
.csparam wakeat = {wakeat}
.csparam halfway = {vdd / 2}
.csparam target = {target}

vsource source      0 dc {1.2 + (target - 1.2) / gain}
vclock  clocksource 0 {vdd}
vsupply supply      0 {vdd}
venable enablesource 0 pwl(0 {pause >= wakeat ? 0 : vdd}
+ {max(wakeat - pause - 5n, 1n)} {pause >= wakeat ? 0 : vdd}
+ {max(wakeat - pause, 6n)} 0 {wakeat} 0 {wakeat + 5n} {vdd})
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran 5n 60u 0 5n

.control
run
meas tran awake when v(enable) = $&halfway rise=last
meas tran final find v(res) at=59.9u
let outside = (abs(v(res) - final) gt 1.6m) * (time ge awake)
let lastout = vecmax(outside * time)
let wake_us = (lastout - awake) * 1e6
if wake_us < 0
  let wake_us = 0
end
let res_v = final
let final_error_mv = abs(final - $&target) * 1e3
print wake_us res_v final_error_mv
.endc
.end
