* Turvel enable ramp bench: slow enable edges with the supply steady
* ----------------------------------------------------------------------------
* enable_ramp.sp    Start-up kicks, wake and thresholds on enable ramps
* ----------------------------------------------------------------------------
* Enable ramps up over ramp, holds, ramps down over ramp and holds, through
* the pin's 1 kohm. The voltage across the core resistor stands for the core
* current, and every rise of it through half its on value is a kick. The
* thresholds are read where sleep crosses half the supply. A ripple of
* 0.18 Vpp at ripple hertz rides on both ramps, zero at each ramp's ends
* (ripple = 0 leaves the ramps plain).

.param gain   = 8
.param target = 2.0
.param ramp   = 10u
.param ripple = 0
.param rise   = 5u
.param high   = {rise + ramp}
.param fall   = {high + 40u}
.param low    = {fall + ramp}
.param stop   = {low + 20u}
.csparam rise = {rise}
.csparam high = {high}
.csparam fall = {fall}
.csparam low  = {low}
.csparam stop = {stop}
.csparam halfway = {vdd / 2}
.csparam supplyv = {vdd}
.csparam target  = {target}

vsource source       0 dc {1.2 + (target - 1.2) / gain}
vclock  clocksource  0 {vdd}
vsupply supply       0 {vdd}
venable enablesource ramped 0 pwl(0 0 {rise} 0 {rise + ramp} {vdd} {fall} {vdd} {fall + ramp} 0)
bripple ramped 0 v = 0.09 * sin(2 * pi * {ripple} * (time - {rise}))
+ * ((time > {rise} && time < {high}) || (time > {fall} && time < {low}) ? 1 : 0)
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

* A charge tolerance ten times below ngspice's default carries the run past
* the wake at ff, 3.6 V and -40 C on the 200 us ramp, where the default
* stopped with 'timestep too small' 0.37 us after the trip. Elsewhere the
* figures move by under 0.02 us and the run takes the same time.
.option chgtol=1e-15
.tran 5n {stop} 0 20n

.control
run

* ---- kicks -----------------------------------------------------------------
meas tran coreon find v(xdut.xbias.nsrc) at=$&fall
let core = v(xdut.xbias.nsrc)
let points = length(core)
let above = core gt (coreon / 2)
let rises = above[1, points - 1] * (1 - above[0, points - 2])
let kicks = mean(rises) * length(rises)

* ---- thresholds ------------------------------------------------------------
meas tran vtplus  find v(enable) when v(xdut.sleep) = $&halfway fall=1
meas tran vtminus find v(enable) when v(xdut.sleep) = $&halfway rise=1 from=$&fall
let hysteresis_v = vtplus - vtminus
let vtplus_frac  = vtplus / $&supplyv
let vtminus_frac = vtminus / $&supplyv

* ---- wake ------------------------------------------------------------------
meas tran awake when v(xdut.sleep) = $&halfway fall=1
meas tran final find v(res) at=$&fall
let outside = (abs(v(res) - final) gt 1.6m) * (time ge awake) * (time le $&fall)
let wake_us = (vecmax(outside * time) - awake) * 1e6
if wake_us < 0
  let wake_us = 0
end
let final_error_mv = abs(final - $&target) * 1e3

* ---- sag and creep while on -------------------------------------------------
* The window opens 10 us after the rising trip, once the core has reached
* its on value, and closes 0.2 us before the falling trip.
meas tran tripup   when v(xdut.sleep) = $&halfway fall=1
meas tran tripdown when v(xdut.sleep) = $&halfway rise=1 from=$&fall
let inside = (time ge tripup + 10u) * (time le tripdown - 0.2u)
let core_sag = vecmin(inside * core + (1 - inside) * coreon) / coreon
let sleep_creep = vecmax(inside * v(xdut.sleep))
let awake_creep = vecmax(inside * (v(vdd) - v(xdut.xbias.awake)))
let trigger_creep_v = sleep_creep
if awake_creep > sleep_creep
  let trigger_creep_v = awake_creep
end

* ---- supply current on each ramp -------------------------------------------
meas tran riseworst min i(vsupply) from=$&rise to=$&fall
meas tran fallworst min i(vsupply) from=$&fall to=$&stop
let peak_rise_ua = -riseworst * 1e6
let peak_fall_ua = -fallworst * 1e6
let core_on_mv = coreon * 1e3

print kicks core_sag trigger_creep_v wake_us final_error_mv hysteresis_v vtplus_frac vtminus_frac vtplus vtminus peak_rise_ua peak_fall_ua core_on_mv
.endc
.end
