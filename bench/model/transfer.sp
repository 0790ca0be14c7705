* Turvel model bench: open-loop static transfer of the op-amp
* ----------------------------------------------------------------------------
* transfer.sp    Swing, offset and polynomial from dc sweeps
* ----------------------------------------------------------------------------
* Each sweep narrows onto the span where amp runs from 0.3 V to 2.1 V, so the
* last one resolves the transfer at any gain and offset that the first finds.
* The first point of a dc sweep is an operating point, which ngspice may
* reach only by its transient fallback; that leaves the open-loop amp still
* moving on its 27 Hz pole. So every sweep starts one step early, the
* measures take the first rising crossing, and the model bench drops the
* first row of each file.

.include header.spice
.include cells.spice
.include openloop.inc
vdiff    inp    inn  dc 0

.control
dc vdiff -50.05m 50m 50u
wrdata coarse.txt v(amp)
meas dc coarselow  when v(amp)=0.3 rise=1
meas dc coarsehigh when v(amp)=2.1 rise=1

let low  = coarselow - 50u
let high = coarsehigh + 50u
let step = (high - low) / 2000
let low  = low - step
dc vdiff $&low $&high $&step
meas dc middlelow  when v(amp)=0.3 rise=1
meas dc middlehigh when v(amp)=2.1 rise=1

let margin = (middlehigh - middlelow) / 50
let low    = middlelow - margin
let high   = middlehigh + margin
let step   = (high - low) / 2000
let low    = low - step
dc vdiff $&low $&high $&step
wrdata fine.txt v(amp)
.endc
.end
