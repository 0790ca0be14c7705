* Turvel held noise bench: what the sampling capacitor holds
* ----------------------------------------------------------------------------
* held_noise.sp    Noise at held over the bands that sampling folds
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the sampler is held in track and
* the figures are .noise estimates of the continuous-time driver at held.
* Everything above fs/2 = 50 kHz folds into the first Nyquist zone, spread
* evenly over it, so a fifth of it lands in a 10 kHz band. The gain from vin
* to held at 1 kHz is measured first and refers the folded noise to the
* input, so that a driver that has lost its gain cannot pass on the small
* noise of a dead output.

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
* ---- gain at 1 kHz -------------------------------------------------------------
ac lin 1 1k 1k
let held_gain = mag(v(held))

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
let gain_1k        = ac1.held_gain
let gain_error_pct = (gain_1k / $&gain - 1) * 100
let folded_uvrms   = sqrt(n10k^2 + (n1g^2 - n50k^2) * 2 * 10e3 / 100e3) / gain_1k * 1e6
print held_uvrms snr_db folded_uvrms band10k_uvrms band50k_uvrms gain_1k gain_error_pct
.endc
.end
