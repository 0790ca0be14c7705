* ----------------------------------------------------------------------------
* sources.inc    Pins with the range set by gain
* ----------------------------------------------------------------------------
* The deck defines gain and drives nodes supply, source, clocksource and
* enablesource.

.include $ROOT/bench/pins.inc

.param rangelevel = {gain > 4 ? vdd : 0}
vrange    rangesource 0 {rangelevel}
