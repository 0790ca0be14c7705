* Turvel power-down bench: supply current with enable low
* ----------------------------------------------------------------------------
* powerdown.sp    Mean supply current in power-down
* ----------------------------------------------------------------------------
* The current is taken from a transient, because an operating point of the
* powered-down core can leave floating nodes where gmin puts them.

.param gain = 8
vsource source      0 dc 1.2
vclock  clocksource 0 pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
vsupply supply      0 {vdd}
venable enablesource 0 0
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran 10n 40u

.control
run
meas tran supplymean avg i(vsupply) from=20u to=40u
meas tran resmean avg v(res) from=20u to=40u
meas tran ampmean avg v(xdut.amp) from=20u to=40u
let idd_ua = -supplymean * 1e6
let res_v  = resmean
let amp_v  = ampmean
print idd_ua res_v amp_v
.endc
.end
