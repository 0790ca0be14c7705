* Turvel long record: J = 127, M = 4096 on the fitted model
* ----------------------------------------------------------------------------
* long.sp    Held samples of a long coherent record
* ----------------------------------------------------------------------------

.param cycles = 127
.param length = 4096
.include gain.inc
.include header.spice
.include cells.spice
.save v(held) v(source) v(res)
.include $ROOT/bench/sine.inc
.end
