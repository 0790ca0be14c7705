* Turvel supply bench: mean supply current at gain 8
* ----------------------------------------------------------------------------
* supply.sp    Mean current of the driver over five clock periods
* ----------------------------------------------------------------------------

.param gain = 8
vsource source      0 dc 1.2
vclock  clocksource 0 pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran 10n 70u

.control
run
meas tran supplymean avg i(vsupply) from=20u to=70u
let idd_ua = -supplymean * 1e6
print idd_ua
.endc
.end
