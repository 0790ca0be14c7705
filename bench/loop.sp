* Turvel loop bench: loop gain and phase margin
* ----------------------------------------------------------------------------
* loop.sp    Middlebrook double injection at the inverting input
* ----------------------------------------------------------------------------
* The loop is built from the cells so that the probe sits between the
* feedback tap and the op-amp's inverting input. The sampler tracks.

.param gain = 8

vsupply   supply      0 {vdd}
vsource   source      0 dc 1.2
vclock    clocksource 0 {vdd}
venable   enablesource 0 {vdd}
.include $ROOT/bench/sources.inc

* ---- driver from its cells -------------------------------------------------
xbias      vdd 0 enable vbp vbpc vbnc vbn sleep bias_ref
xcore      vdd 0 vin opampinn amp vbp vbpc vbnc vbn sleep opamp
xfeedback  vdd 0 amp vref tapinn range feedback
xreservoir amp res 0 reservoir
xadc       vddadc 0 res sample held sampler

* ---- probe -----------------------------------------------------------------
vprobe opampinn tapinn dc 0 ac 0
iprobe 0 tapinn dc 0 ac 0

.control
* ---- headroom under the stage-2 gate ----------------------------------------
op
let out1_v        = v(xcore.out1)
let cascode_vds_v = v(xcore.out1) - v(xcore.xstage1.fold2)
let sink_vds_v    = v(xcore.xstage1.fold2)
print out1_v cascode_vds_v sink_vds_v

* ---- voltage injection ------------------------------------------------------
alter vprobe ac = 1
ac dec 40 1k 1g
let tv = -v(tapinn) / v(opampinn)

* ---- current injection ------------------------------------------------------
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1k 1g
let towardcore = -i(vprobe)
let towardtap  = 1 - towardcore
let ti = towardtap / towardcore

* ---- combined loop gain -----------------------------------------------------
let loopgain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loopdb   = db(loopgain)
let loopdeg  = 180 / pi * cph(loopgain)
meas ac crossover_hz when loopdb = 0
meas ac crossdeg find loopdeg when loopdb = 0
meas ac lowgain_db find loopdb at = 1k
let phase_margin_deg = 180 + crossdeg
print phase_margin_deg
wrdata loop.txt loopdb loopdeg
.endc
.end
