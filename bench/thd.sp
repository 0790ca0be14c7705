* Turvel THD bench: gain 8, 1.6 Vpp at the reservoir
* ----------------------------------------------------------------------------
* thd.sp    Sine record at gain 8 for THD
* ----------------------------------------------------------------------------

.param gain = 8
.param cycles = 7
.param length = 128
.include $ROOT/bench/sine.inc
.end
