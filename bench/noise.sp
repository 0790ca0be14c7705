* Turvel noise bench: input-referred, 1 Hz to 10 kHz, gain 8
* ----------------------------------------------------------------------------
* noise.sp    Input-referred noise estimate with the 1 kohm source
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the sampler is held in track and
* the figure is a .noise estimate of the continuous-time driver.

.param gain = 8
vsource source      0 dc 1.2 ac 1
vclock  clocksource 0 {vdd}
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.control
noise v(res) vsource dec 20 1 10k 1
setplot noise2
let input_uvrms  = inoise_total * 1e6
let output_uvrms = onoise_total * 1e6
print input_uvrms output_uvrms
.endc
.end
