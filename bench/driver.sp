* Turvel driver bench: gain of the held samples
* ----------------------------------------------------------------------------
* driver.sp    Sine record in either range
* ----------------------------------------------------------------------------

.param gain = 8
.param cycles = 7
.param length = 128
.include $ROOT/bench/sine.inc
.end
