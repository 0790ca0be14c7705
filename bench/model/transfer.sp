* Turvel model bench: open-loop static transfer of the op-amp
* ----------------------------------------------------------------------------
* transfer.sp    Swing, offset and polynomial from dc sweeps
* ----------------------------------------------------------------------------
* Each sweep narrows onto the span where amp runs from 0.3 V to 2.1 V, so the
* last one resolves the transfer at any gain and offset that the first finds.

.include header.spice
.include cells.spice
.include openloop.inc
vdiff    inp    inn  dc 0

.control
dc vdiff -50m 50m 50u
wrdata coarse.txt v(amp)
meas dc coarselow  when v(amp)=0.3
meas dc coarsehigh when v(amp)=2.1

let low  = coarselow - 50u
let high = coarsehigh + 50u
let step = (high - low) / 2000
dc vdiff $&low $&high $&step
meas dc middlelow  when v(amp)=0.3
meas dc middlehigh when v(amp)=2.1

let margin = (middlehigh - middlelow) / 50
let low    = middlelow - margin
let high   = middlehigh + margin
let step   = (high - low) / 2000
dc vdiff $&low $&high $&step
wrdata fine.txt v(amp)
.endc
.end
