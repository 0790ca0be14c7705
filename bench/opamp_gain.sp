* Turvel op-amp gain bench: open-loop gain of the drawn core
* ----------------------------------------------------------------------------
* opamp_gain.sp    Low-frequency open-loop gain with the driver's load
* ----------------------------------------------------------------------------
* The 1 G and 1 F pair closes the loop at DC only, so the AC response is open
* loop around the operating point of a unity-gain follower at 1.2 V.

vsupply vdd    0 {vdd}
vref    vref   0 1.2
vinput  inp    0 dc 1.2 ac 1
vrange  range  0 {vdd}
vclock  sample 0 {vdd}
venable enable 0 {vdd}
xbias   vdd 0 enable vbp vbpc vbnc vbn sleep bias_ref
xcore   vdd 0 inp inn amp vbp vbpc vbnc vbn sleep opamp
rdc     amp inn 1g
cdc     inn vref 1

* ---- load: string at gain 8, reservoir and the tracking sampler -------------
* The string's tap is left to the feedback cell, because inn is held by the
* DC loop above.
xfb     vdd 0 amp vref tap range feedback
xres    amp res 0 reservoir
xadc    vdd 0 res sample held sampler

.control
op
ac dec 10 0.1 100
let gain_db = db(v(amp))
meas ac a0_db find gain_db at=1
.endc
.end
