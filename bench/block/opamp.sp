* Turvel op-amp block bench
* ----------------------------------------------------------------------------
* opamp.sp    Open-loop gain and phase of stage1 with stage2
* ----------------------------------------------------------------------------
* The 1 G and 1 F pair closes the loop at DC only, so the AC response is open
* loop around the operating point of a unity-gain follower.

* ---- typical corner, for a run by hand ---------------------------------------
* signoff drops these .lib lines and sets the corner's own models, vdd and
* temperature. A hand run is at ngspice's 27 C.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd = 3.3

.option num_threads=1
.include $ROOT/circuit/bias_ref.spice
.include $ROOT/circuit/stage1.spice
.include $ROOT/circuit/stage2.spice

vsupply vdd  0 {vdd}
vref    vref 0 1.2
vinput  inp  0 dc 1.2 ac 1
xbias   vdd 0 vdd vbp vbpc vbnc vbn sleep bias_ref

* ---- stages of the core, from the schematic ---------------------------------
* The stages are placed directly rather than through opamp, so that the device
* probes below reach the schematic. signoff would put the extracted core in
* place of opamp, whose devices are split into fingers and renumbered. The
* loop and step benches cover the extracted core. The row-end dummies of opamp
* are left out, as they are tied off.
xstage1 vdd 0 inp inn out1 vbp vbpc vbnc vbn stage1
xstage2 vdd 0 out1 amp vbp sleep stage2
rdc     amp inn 1g
cdc     inn vref 1

* ---- load: string, reservoir and the sampling capacitor ---------------------
rstring amp  vref 64k
riso    amp  res  4.2k
cres    res  0    20p
rswitch res  held 1k
chold   held 0    4p

.control
op
let out1_v        = v(out1)
let sink_vds_v    = v(xstage1.fold2)
let cascode_vds_v = v(out1) - v(xstage1.fold2)
let tail_vsd_v    = v(vdd) - v(xstage1.tail)
let tail_ua       = @n.xstage1.xmtail.nsg13_hv_pmos[ids] * 1e6
let sink_ua       = @n.xstage1.xmsk2.nsg13_hv_nmos[ids] * 1e6
let stage2_ua     = @n.xstage2.xmdrv.nsg13_hv_nmos[ids] * 1e6
let sink_to_tail  = sink_ua / tail_ua
let gm1_ms        = 6 * @n.xstage1.xmpa1.nsg13_hv_pmos[gm] * 1e3
let gm2_ms        = @n.xstage2.xmdrv.nsg13_hv_nmos[gm] * 1e3
print out1_v sink_vds_v cascode_vds_v tail_vsd_v tail_ua sink_ua stage2_ua sink_to_tail gm1_ms gm2_ms

* ---- saturation margins -----------------------------------------------------
* The model's vsat is Vds - Vdsat in magnitude, for either device type.
let tail_sat_mv      = @n.xstage1.xmtail.nsg13_hv_pmos[vsat] * 1e3
let pair_inn_sat_mv  = @n.xstage1.xmna1.nsg13_hv_pmos[vsat] * 1e3
let pair_inp_sat_mv  = @n.xstage1.xmpa1.nsg13_hv_pmos[vsat] * 1e3
let sink1_sat_mv     = @n.xstage1.xmsk1.nsg13_hv_nmos[vsat] * 1e3
let sink2_sat_mv     = @n.xstage1.xmsk2.nsg13_hv_nmos[vsat] * 1e3
let ncascode1_sat_mv = @n.xstage1.xmnc1.nsg13_hv_nmos[vsat] * 1e3
let ncascode2_sat_mv = @n.xstage1.xmnc2.nsg13_hv_nmos[vsat] * 1e3
let mirror1_sat_mv   = @n.xstage1.xmpm1.nsg13_hv_pmos[vsat] * 1e3
let mirror2_sat_mv   = @n.xstage1.xmpm2.nsg13_hv_pmos[vsat] * 1e3
let pcascode1_sat_mv = @n.xstage1.xmpc1.nsg13_hv_pmos[vsat] * 1e3
let pcascode2_sat_mv = @n.xstage1.xmpc2.nsg13_hv_pmos[vsat] * 1e3
let driver_sat_mv    = @n.xstage2.xmdrv.nsg13_hv_nmos[vsat] * 1e3
let source_sat_mv    = @n.xstage2.xmsrc.nsg13_hv_pmos[vsat] * 1e3
print tail_sat_mv pair_inn_sat_mv pair_inp_sat_mv sink1_sat_mv sink2_sat_mv
let stack_margin_mv  = sink2_sat_mv + ncascode2_sat_mv
print ncascode1_sat_mv ncascode2_sat_mv stack_margin_mv mirror1_sat_mv mirror2_sat_mv
print pcascode1_sat_mv pcascode2_sat_mv driver_sat_mv source_sat_mv

* ---- open-loop response -----------------------------------------------------
ac dec 20 1 1g
let gain_db   = db(v(amp))
let phase_deg = 180 / pi * cph(v(amp))
meas ac a0_db find gain_db at=1
meas ac unity_hz when gain_db=0
meas ac unity_deg find phase_deg when gain_db=0
.endc
.end
