* Turvel op-amp gain bench: open-loop gain of the drawn core
* ----------------------------------------------------------------------------
* opamp_gain.sp    Low-frequency open-loop gain with the driver's load
* ----------------------------------------------------------------------------
* The 1 G and 1 F pair closes the loop at DC only, so the AC response is open
* loop around the operating point of a unity-gain follower at 1.2 V.

.include $ROOT/circuit/bias_ref.spice

vsupply vdd  0 {vdd}
vref    vref 0 1.2
vinput  inp  0 dc 1.2 ac 1
xbias   vdd 0 vbp vbpc vbnc vbn bias_ref
xcore   vdd 0 inp inn amp vbp vbpc vbnc vbn opamp
rdc     amp inn 1g
cdc     inn vref 1

* ---- load: string, reservoir and the sampling capacitor ---------------------
rstring amp  vref 64k
riso    amp  res  2k
cres    res  0    20p
rswitch res  held 1k
chold   held 0    4p

.control
op
ac dec 10 0.1 100
let gain_db = db(v(amp))
meas ac a0_db find gain_db at=1
.endc
.end
