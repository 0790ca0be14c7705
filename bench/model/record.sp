* Turvel model bench: THD record at gain 8
* ----------------------------------------------------------------------------
* record.sp    Held and res samples, J = 7, M = 128, 1.6 Vpp
* ----------------------------------------------------------------------------

.param gain = 8
.param cycles = 7
.param length = 128
.include header.spice
.include cells.spice
.include $ROOT/bench/sine.inc
.end
