* Turvel PSRR bench: input-referred at 1 kHz, gain 8
* ----------------------------------------------------------------------------
* psrr.sp    Supply rejection referred to the input
* ----------------------------------------------------------------------------

.param gain = 8
vsource source      0 dc 1.2 ac 1
vclock  clocksource 0 {vdd}
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.control
ac lin 1 1k 1k
let signalgain = mag(v(res))

alter vsource ac = 0
alter vsupply ac = 1
ac lin 1 1k 1k
let supplygain = mag(v(res))

let signal_db = 20 * log10(ac1.signalgain)
let supply_db = 20 * log10(supplygain)
let input_db  = signal_db - supply_db
print signal_db supply_db input_db
.endc
.end
