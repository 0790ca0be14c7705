* Turvel SFDR bench: gain 2, 1.2 Vpp at the reservoir
* ----------------------------------------------------------------------------
* sfdr.sp    Sine record at gain 2 for SFDR
* ----------------------------------------------------------------------------

.param gain = 2
.param cycles = 7
.param length = 128
.include $ROOT/bench/sine.inc
.end
