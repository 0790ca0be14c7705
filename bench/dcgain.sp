* Turvel dcgain bench: dc gain error in either range
* ----------------------------------------------------------------------------
* dcgain.sp    Gain between two settled dc inputs
* ----------------------------------------------------------------------------
* The input is read at the vin pin and not against vref, so the shift of vref
* across its 10 ohm counts as gain error, as it does in the sine record.

.param gain     = 8
.param halfstep = {gain > 4 ? 75m : 300m}
.param low      = {1.2 - halfstep}
.param high     = {1.2 + halfstep}
.csparam nominal = {gain}

vsource source      0 pwl(0 {low} 10u {low} 10.1u {high} 20u {high})
vclock  clocksource 0 {vdd}
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran 10n 20u

.control
run

* ---- settled levels --------------------------------------------------------
meas tran reslow  find v(res) at=9.9u
meas tran inlow   find v(vin) at=9.9u
meas tran reshigh find v(res) at=19.9u
meas tran inhigh  find v(vin) at=19.9u

* ---- gain error ------------------------------------------------------------
* The signed error is printed as well, because the spread of a magnitude
* folds about zero and hides the tail of the mismatch.
let measured_gain         = (reshigh - reslow) / (inhigh - inlow)
let gain_error_signed_pct = (measured_gain / nominal - 1) * 100
let gain_error_pct        = abs(gain_error_signed_pct)
print measured_gain gain_error_signed_pct gain_error_pct
.endc
.end
