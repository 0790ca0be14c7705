* Turvel hold bench: held sample while the input falls
* ----------------------------------------------------------------------------
* hold.sp    Droop of a 2.0 V sample as res falls to 0.4 V
* ----------------------------------------------------------------------------
* The input steps down 1 us into the hold, so res settles at 0.4 V long before
* the read. A sampler junction forward-biased by res would show here.

.param gain = 8
vsource source      0 pwl(0 1.3 13.5u 1.3 13.505u 1.1)
vclock  clocksource 0 pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran 5n 18u 0 10n

.control
run
meas tran opened find v(held) at=12.55u
meas tran read   find v(held) at=17.5u
meas tran resread find v(res) at=17.5u
let droop_mv = abs(read - opened) * 1e3
let held_v   = opened
let res_v    = resread
print held_v res_v droop_mv
.endc
.end
