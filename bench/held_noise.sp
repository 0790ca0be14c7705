* Turvel held noise bench: what the sampling capacitor holds
* ----------------------------------------------------------------------------
* held_noise.sp    Noise at held over the bands that sampling folds
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the sampler is held in track and
* the figures are .noise estimates of the continuous-time driver at held.
* Everything above fs/2 = 50 kHz folds into the first Nyquist zone, spread
* evenly over it, so a fifth of it lands in a 10 kHz band.

.param gain = 8
.csparam gain  = {gain}
.csparam swing = {gain > 4 ? 1.6 : 1.2}
vsource source      0 dc 1.2 ac 1
vclock  clocksource 0 {vdd}
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.control
* ---- three bands -------------------------------------------------------------
noise v(held) vsource dec 20 1 10k 1
noise v(held) vsource dec 20 1 50k 1
noise v(held) vsource dec 20 1 1g 1
let n10k = noise2.onoise_total
let n50k = noise4.onoise_total
let n1g  = noise6.onoise_total

* ---- figures -----------------------------------------------------------------
let held_uvrms    = n1g * 1e6
let band10k_uvrms = n10k * 1e6
let band50k_uvrms = n50k * 1e6
let snr_db        = 20 * log10(($&swing / 2 / sqrt(2)) / n1g)
let folded_uvrms  = sqrt(n10k^2 + (n1g^2 - n50k^2) * 2 * 10e3 / 100e3) / $&gain * 1e6
print held_uvrms snr_db folded_uvrms band10k_uvrms band50k_uvrms
.endc
.end
