Feedback string and reservoir block testbench
* ----------------------------------------------------------------------------
* feedback.sp    Feedback string and reservoir block testbench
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

.option num_threads=1
.csparam supply = {vdd}

.include $ROOT/circuit/feedback.spice
.include $ROOT/circuit/reservoir.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsupply  supply_source  0      dc {vdd}
rsupply  supply_source  vdd    10

vamp     amp_source     0      dc 0.4  ac 0  pwl(0 0.4  500n 0.4  505n 2.0)
ramp     amp_source     amp    10

vvref    vref_source    0      dc 1.2
rvref    vref_source    vref   10

vrange   range_source   0      dc 0  pwl(0 0  100n 0  105n {vdd})
rrange   range_source   range  1k

itest    0              inn    dc 0  ac 0

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------

xfeedback   vdd  0  amp  vref  inn  range  feedback
xreservoir  amp  res  0  reservoir

cinn     inn  0  0.49p                           ; op-amp input gate
xsample  res  0  cap_cmim  w=51.6u  l=51.6u      ; 4 pF sampling capacitor

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control

* tap ratio
foreach range 2 8
  if $range = 2
    alter vrange dc = 0
    set amp_levels = ( 0.6 1.8 )
  else
    alter vrange dc = $&supply
    set amp_levels = ( 0.4 2.0 )
  end
  let worst = 0
  foreach level $amp_levels
    alter vamp dc = $level
    op
    let ratio = (v(inn) - v(vref)) / (v(amp) - v(vref))
    let error = abs(ratio * $range - 1) * 100
    if error > worst
      let worst = error
    end
    set ratio_value = $&ratio
    destroy
  end
  echo ratio_gain{$range} = $ratio_value
  echo ratio_gain{$range}_error_pct = $&worst
end

* string current
alter vrange dc = 0
alter vamp dc = 2.0
op
let current = i(vvref) * 1e6
echo string_current_ua = $&current
destroy

* switch resistance
* The test current is an AC unit current into inn at 1 Hz, so the
* differential voltage across the switch reads directly in ohms.
alter itest ac = 1
foreach range 2 8
  if $range = 2
    alter vrange dc = 0
    set amp_levels = ( 0.6 0.8 1.0 1.2 1.4 1.6 1.8 )
    set tap_node = xfeedback.tap4
  else
    alter vrange dc = $&supply
    set amp_levels = ( 0.4 0.8 1.2 1.6 2.0 )
    set tap_node = xfeedback.tap1
  end
  let worst = 0
  let worst_tap = 0
  foreach level $amp_levels
    alter vamp dc = $level
    ac lin 1 1 1
    let resistance = mag(v(inn) - v($tap_node))
    if resistance > worst
      let worst = resistance
      let worst_tap = 1.2 + ($level - 1.2) / $range
    end
    destroy
  end
  echo ron_gain{$range}_max_ohm = $&worst
  echo ron_gain{$range}_worst_tap_v = $&worst_tap
end
alter itest ac = 0

* gain-2 response
* The sweep runs to 10 GHz, because the -3 dB point lies near 1 GHz at
* typical and above it with fast transistors.
alter vrange dc = 0
alter vamp dc = 1.2
alter vamp ac = 1
ac dec 100 1k 10g
let response = db(v(inn) / v(amp))
let deviation = response - response[0]
let spread = abs(deviation)
let phase = 180 / pi * cph(v(inn) / v(amp))
meas ac flat_hz when spread = 0.1 cross = 1 > /dev/null
meas ac corner_hz when deviation = -3 cross = 1 > /dev/null
meas ac deviation_db find deviation at = 20meg > /dev/null
meas ac phase_deg find phase at = 20meg > /dev/null
let flat_mhz = flat_hz / 1e6
let corner_mhz = corner_hz / 1e6
echo gain2_flat_0db1_mhz = $&flat_mhz
echo gain2_f3db_mhz = $&corner_mhz
echo gain2_deviation_20mhz_db = $&deviation_db
echo gain2_phase_20mhz_deg = $&phase_deg
destroy

* gain-8 response
alter vrange dc = $&supply
ac dec 100 1k 1g
let response = db(v(inn) / v(amp))
let deviation = response - response[0]
meas ac deviation_db find deviation at = 20meg > /dev/null
echo gain8_deviation_20mhz_db = $&deviation_db
destroy

alter vamp ac = 0

* reservoir step
* Times are taken from the middle of the 5 ns input edge.
tran 0.2n 2u
let final = v(res)[length(v(res)) - 1]
let tau_level = 0.4 + 0.632 * (final - 0.4)
let settle_level = final - 0.001 * (2.0 - 0.4)
meas tran tau_cross when v(res) = $&tau_level cross = 1 > /dev/null
meas tran settle_cross when v(res) = $&settle_level cross = 1 > /dev/null
let tau_ns = (tau_cross - 502.5n) * 1e9
let settle_ns = (settle_cross - 502.5n) * 1e9
echo reservoir_tau_ns = $&tau_ns
echo reservoir_settle_0p1_ns = $&settle_ns

.endc

.end
