* Turvel ratio bench: tap ratios of the drawn feedback string
* ----------------------------------------------------------------------------
* ratio.sp    Gain-8 and gain-2 ratios at two settled amp levels
* ----------------------------------------------------------------------------
* amp and vref are driven at the ends of their risers, where the driver
* connects, so the extracted link resistance is part of both ratios. inn sees
* only the op-amp's input gate, and the selected switch carries no current.

vsupply vdd   0 {vdd}
vamp    amp   0 dc 2.0
vvref   vref  0 dc 1.2
vrange  range 0 dc {vdd}
xfb     vdd 0 amp vref inn range feedback
cinn    inn   0 0.4p

.control

* ---- gain 8 ----------------------------------------------------------------
let ratio_error_pct = 0
let ratio_error_signed_pct = 0
foreach level 0.4 2.0
  alter vamp dc = $level
  op
  let error = ((v(amp) - v(vref)) / (v(inn) - v(vref)) / 8 - 1) * 100
  if abs(error) > ratio_error_pct
    let ratio_error_pct = abs(error)
    let ratio_error_signed_pct = error
  end
  destroy
end

* ---- gain 2 ----------------------------------------------------------------
alter vrange dc = 0
let gain2_ratio_error_pct = 0
let gain2_ratio_error_signed_pct = 0
foreach level 0.6 1.8
  alter vamp dc = $level
  op
  let error = ((v(amp) - v(vref)) / (v(inn) - v(vref)) / 2 - 1) * 100
  if abs(error) > gain2_ratio_error_pct
    let gain2_ratio_error_pct = abs(error)
    let gain2_ratio_error_signed_pct = error
  end
  destroy
end

print ratio_error_pct ratio_error_signed_pct gain2_ratio_error_pct gain2_ratio_error_signed_pct
.endc
.end
