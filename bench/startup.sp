* Turvel start-up bench: bias core on supply ramps
* ----------------------------------------------------------------------------
* startup.sp    Core current against its static value on a ramp
* ----------------------------------------------------------------------------
* The voltage across the core resistor stands for the core current. Its static
* value at each supply comes from the .dc sweep, and the post script compares
* the ramp with it. The sweep runs down from the corner supply and stops at
* 1 V, because below that it loses convergence at the cold corner.

.param gain = 8
.param ramp = 10u
.param stop = {ramp * 1.05 + 60u}
.param step = {ramp / 2000}
.csparam sweepstop = {vdd}
vsupply supply      0 pwl(0 0 {ramp} {vdd})
venable enablesource supply 0
vsource source      0 dc 1.2
vclock  clocksource 0 pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran {step} {stop} 0 {step}

.control
* ---- static core current, swept down from the corner supply ---------------
dc vsupply $&sweepstop 1 -0.01
wrdata static.txt v(vdd) v(xdut.xbias.nsrc)

* ---- supply ramp -----------------------------------------------------------
run
wrdata ramp.txt v(vdd) v(xdut.xbias.nsrc)
.endc
.end
