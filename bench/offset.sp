* Turvel offset bench: input offset at gain 8
* ----------------------------------------------------------------------------
* offset.sp    Signed input offset of one mismatch sample
* ----------------------------------------------------------------------------
* The offset is printed with its sign, because the row takes the sigma of 30
* samples and magnitudes would fold them about zero.

.param gain = 8
vsource source      0 dc 1.2
vclock  clocksource 0 {vdd}
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran 10n 20u

.control
run
meas tran ampmean avg v(xdut.amp) from=15u to=20u
meas tran refmean avg v(vref) from=15u to=20u
let input_mv = (ampmean - refmean) / 8 * 1e3
print input_mv
.endc
.end
