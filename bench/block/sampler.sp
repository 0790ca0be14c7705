Sampler block testbench
* ----------------------------------------------------------------------------
* sampler.sp    Sampler on-resistance, tracking, droop and pedestal
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Typical corner, for a run by hand
* ----------------------------------------------------------------------------
* signoff drops these .lib lines and sets the corner's own models, vdd and
* temperature. A hand run is at ngspice's 27 C.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd = 3.3

.option num_threads=1 method=gear reltol=1e-4
.csparam supply = {vdd}

.include $ROOT/circuit/sampler.spice
.include $ROOT/circuit/reservoir.spice

* ----------------------------------------------------------------------------
* Testbench circuit
* ----------------------------------------------------------------------------

* supply
vsupply     vdd     0    {vdd}

* source and reservoir
vamp        source  0    pwl(0 0.4 10u 0.4 10.005u 2.0 13.5u 2.0 13.505u 0.4 25u 0.4 25.005u 1.2)
rsource     source  amp  10
xreservoir  amp     res  0  reservoir

* sample clock
* The clock starts high, so that the switch is closed at the operating point
* and held is defined.
vclock      clock   0       pulse({vdd} 0 2.5u 5n 5n 7.495u 10u)
rclock      clock   sample  1k

* Ron probe
iprobe      res     held    dc 0

* sampler
xsampler    vdd     0       res  sample  held  sampler

.control

* ----------------------------------------------------------------------------
* Ron
* ----------------------------------------------------------------------------
* The probe current leaves res outside the switch and returns through it,
* so no current flows in Riso.

alter iprobe dc = 1u
dc vamp 0.4 2.0 0.8
let ron     = (v(held) - v(res)) / 1u
let ron_0v4 = ron[0]
let ron_1v2 = ron[1]
let ron_2v0 = ron[2]
echo ron_0v4_ohm = $&ron_0v4
echo ron_1v2_ohm = $&ron_1v2
echo ron_2v0_ohm = $&ron_2v0

* worst case over the swing
dc vamp 2.0 0.4 -0.01
let ron_max = vecmax((v(held) - v(res)) / 1u)
echo ron_max_ohm = $&ron_max
alter iprobe dc = 0

* ----------------------------------------------------------------------------
* Track, hold and pedestal
* ----------------------------------------------------------------------------
* The switch tracks 0.4 V up to 2.5 us. The 10 us window starts with a step
* of res from 0.4 V to 2.0 V, and res falls back to 0.4 V 1 us into the hold
* that follows. The 20 us and 30 us windows track 0.4 V and 1.2 V.

tran 1n 33u 0 5n

* Readings go to /dev/null, so that only the figures print as name = value
* lines in the log.

* gate timing at the 12.5 us opening
let half = supply / 2
meas tran gate_n_off when v(xsampler.gate_n) = half fall = 2 > /dev/null
meas tran gate_p_off when v(xsampler.gate_p) = half rise = 2 > /dev/null

* held and res readings
meas tran held_settle     when v(held) = 1.9999 rise = 1 from = 10u > /dev/null
meas tran held_track_2v0  find v(held) at = 12.5u > /dev/null
meas tran res_track_2v0   find v(res)  at = 12.5u > /dev/null
meas tran held_open_2v0   find v(held) at = 12.55u > /dev/null
meas tran held_read_2v0   find v(held) at = 17.5u > /dev/null
meas tran res_track_0v4   find v(res)  at = 22.5u > /dev/null
meas tran held_open_0v4   find v(held) at = 22.55u > /dev/null
meas tran res_track_1v2   find v(res)  at = 32.5u > /dev/null
meas tran held_open_1v2   find v(held) at = 32.55u > /dev/null

let gate_skew_ps    = (gate_p_off - gate_n_off) * 1e12
let track_settle_ns = (held_settle - 10u) * 1e9
let track_error_uv  = (held_track_2v0 - 2.0) * 1e6
let held_droop_mv   = abs(held_read_2v0 - held_open_2v0) * 1e3
let pedestal_0v4_mv = (held_open_0v4 - res_track_0v4) * 1e3
let pedestal_1v2_mv = (held_open_1v2 - res_track_1v2) * 1e3
let pedestal_2v0_mv = (held_open_2v0 - res_track_2v0) * 1e3

echo track_settle_ns = $&track_settle_ns
echo track_error_uv = $&track_error_uv
echo held_droop_mv = $&held_droop_mv
echo pedestal_0v4_mv = $&pedestal_0v4_mv
echo pedestal_1v2_mv = $&pedestal_1v2_mv
echo pedestal_2v0_mv = $&pedestal_2v0_mv
echo gate_skew_ps = $&gate_skew_ps

.endc

.end
