* Turvel bias_ref block bench
* ----------------------------------------------------------------------------
* bias_ref.sp    Bias voltages, leg currents and start-up of the reference
* ----------------------------------------------------------------------------

* ---- typical corner, for a run by hand ---------------------------------------
* signoff drops these .lib lines and sets the corner's own models, vdd and
* temperature. The deck holds no .temp, because a second one would override the
* corner's, so a hand run is at ngspice's 27 C.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd = 3.3

.option num_threads=1
.csparam supply = {vdd}
.include $ROOT/circuit/bias_ref.spice

vsupply supply_source 0 pwl(0 0 10u {vdd})
rsupply supply_source vdd 1
xbias vdd 0 vdd vbp vbpc vbnc vbn sleep bias_ref

* ---- loads standing in for the stage gates ----------------------------------
cbp  vbp  0 2p
cbn  vbn  0 0.5p
cbnc vbnc 0 0.1p
cbpc vbpc 0 0.1p

* ---- current replicas ---------------------------------------------------------
* Extraction renames the drawn devices, so no device current can be probed by
* name. Each current is read from a copy of its device in the bench, whose
* every terminal follows the drawn device's node through a unity-gain source,
* so the copy loads nothing and draws nothing from the supply.
ecorenet  cored  0 xbias.pgate 0 1
ecoregate coreg  0 xbias.ngate 0 1
ecoresrc  cores  0 xbias.nsrc  0 1
xcore     cored  coreg  cores  0     sg13_hv_nmos w=40u l=2u

elegnet   legd   0 vbn         0 1
eleggate  legg   0 xbias.pgate 0 1
elegsrc   legs   0 vdd         0 1
xleg      legd   legg   legs   legs  sg13_hv_pmos w=4u  l=2u

ekicknet  kickd  0 xbias.pgate 0 1
ekickgate kickg  0 xbias.sense 0 1
xkick     kickd  kickg  0      0     sg13_hv_nmos w=1u  l=2u

.tran 10n 40u

.control
* ---- operating point --------------------------------------------------------
alter vsupply dc = $&supply
op
let core_ua  = i(ecoresrc) * 1e6
let leg_ua   = -i(elegsrc) * 1e6
let kick_na  = i(ekicknet) * -1e9
let total_ua = -i(vsupply) * 1e6
let vbp_v    = v(vbp)
let vbpc_v   = v(vbpc)
let vbnc_v   = v(vbnc)
let vbn_v    = v(vbn)
let nlift_v  = v(xbias.nlift)
let plift_v  = v(supply_source) - v(xbias.plift)
print core_ua leg_ua kick_na total_ua vbp_v vbpc_v vbnc_v vbn_v nlift_v plift_v

* ---- core current against supply --------------------------------------------
dc vsupply 0 3.6 0.1
let core = v(xbias.nsrc)
meas dc core_2v7 find core at=2.7 > /dev/null
meas dc core_3v6 find core at=3.6 > /dev/null
let line_pct_per_v = (core_3v6 - core_2v7) / core_2v7 / 0.9 * 100
print line_pct_per_v

* ---- start-up on a 10 us ramp -----------------------------------------------
tran 10n 40u
meas tran core_final find v(xbias.nsrc) at=39u > /dev/null
meas tran core_on when v(xbias.nsrc)=$&core_final*0.98 rise=1 > /dev/null
let start_us = core_on * 1e6
print start_us
.endc
.end
