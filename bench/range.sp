* Turvel range bench: gain change while running
* ----------------------------------------------------------------------------
* range.sp    Settling of res after the range pin toggles
* ----------------------------------------------------------------------------
* Range rises (gain 2 to 8, res 1.4 V to 2.0 V) and falls again, each on a
* rising edge of sample, and each change is judged inside its 2.5 us track
* window. The buffer chain breaks one switch device as it makes the other, so
* inn can float for a fraction of a nanosecond. The largest excursion of inn
* from its final value is printed for each direction.

vsource source      0 dc 1.3
vclock  clocksource 0 pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
vrange  rangesource 0 pwl(0 0 20u 0 20.005u {vdd} 40u {vdd} 40.005u 0)
.include $ROOT/bench/pins.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler
.tran 2n 50u 0 2n

.control
run

* ---- inn outside both taps ---------------------------------------------------
* A floating inn that is kicked by the switch gates would leave the span of
* the two tap voltages, which a loop transient alone never does.
let tapone  = v(xdut.xfeedback.tap1)
let tapfour = v(xdut.xfeedback.tap4)
let top     = tapone * (tapone ge tapfour) + tapfour * (tapone lt tapfour)
let bottom  = tapone * (tapone lt tapfour) + tapfour * (tapone ge tapfour)
let outward = (v(xdut.inn) - top) * (v(xdut.inn) gt top) + (bottom - v(xdut.inn)) * (v(xdut.inn) lt bottom)

* ---- gain 2 to gain 8 at 20 us ----------------------------------------------
meas tran upfinal find v(res) at=29.9u
meas tran upinn   find v(xdut.inn) at=29.9u
let window      = (time ge 20u) * (time le 22.5u)
let outside     = (abs(v(res) - upfinal) gt 1.6m) * window
let up_us       = vecmax(outside * (time - 20u)) * 1e6
let up_inn_mv   = vecmax(window * abs(v(xdut.inn) - upinn)) * 1e3
let up_float_mv = vecmax(window * outward) * 1e3

* ---- gain 8 to gain 2 at 40 us ----------------------------------------------
meas tran downfinal find v(res) at=49.9u
meas tran downinn   find v(xdut.inn) at=49.9u
let window        = (time ge 40u) * (time le 42.5u)
let outside       = (abs(v(res) - downfinal) gt 1.6m) * window
let down_us       = vecmax(outside * (time - 40u)) * 1e6
let down_inn_mv   = vecmax(window * abs(v(xdut.inn) - downinn)) * 1e3
let down_float_mv = vecmax(window * outward) * 1e3

* ---- worse direction ----------------------------------------------------------
let settle_us = up_us
if down_us > up_us
  let settle_us = down_us
end
let inn_glitch_mv = up_inn_mv
if down_inn_mv > up_inn_mv
  let inn_glitch_mv = down_inn_mv
end
let inn_float_mv = up_float_mv
if down_float_mv > up_float_mv
  let inn_float_mv = down_float_mv
end
let high_v = upfinal
let low_v  = downfinal
print up_us down_us settle_us inn_glitch_mv inn_float_mv high_v low_v
.endc
.end
