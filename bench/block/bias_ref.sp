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

.tran 10n 40u

.control
* ---- operating point --------------------------------------------------------
alter vsupply dc = $&supply
op
let core_ua  = @n.xbias.xmnb.nsg13_hv_nmos[ids] * 1e6
let leg_ua   = @n.xbias.xlbn.nsg13_hv_pmos[ids] * 1e6
let kick_na  = @n.xbias.xmskk.nsg13_hv_nmos[ids] * 1e9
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
