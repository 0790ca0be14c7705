* Turvel range switch bench: on-resistance over the tap range
* ----------------------------------------------------------------------------
* switch.sp    Worst on-resistance of the selected range switch
* ----------------------------------------------------------------------------
* A unit AC current into inn at 1 Hz reads the switch resistance in ohms. The
* switch carries gate current alone, so its resistance sets only the pole that
* it forms with the capacitance at inn.

.param gain = 2
.param rangelevel = {gain > 4 ? vdd : 0}
.csparam rangelevel = {rangelevel}
vsupply vdd   0 {vdd}
vamp    amp   0 dc 1.2
vvref   vref  0 dc 1.2
vrange  range 0 dc {rangelevel}
itest   0     inn dc 0 ac 1
xfb     vdd 0 amp vref inn range feedback
cinn    inn   0 0.4p

.control
if $&rangelevel > 0
  set tap = xfb.tap1
  set levels = ( 0.4 0.8 1.2 1.6 2.0 )
  let stepdown = 8
else
  set tap = xfb.tap4
  set levels = ( 0.6 0.8 1.0 1.2 1.4 1.6 1.8 )
  let stepdown = 2
end
let ron_ohm = 0
let worst_tap_v = 0
foreach level $levels
  alter vamp dc = $level
  ac lin 1 1 1
  let resistance = mag(v(inn) - v($tap))
  if resistance > ron_ohm
    let ron_ohm = resistance
    let worst_tap_v = 1.2 + ($level - 1.2) / stepdown
  end
  destroy
end
print ron_ohm worst_tap_v
.endc
.end
