* Turvel model bench: open-loop gain and output impedance of the op-amp
* ----------------------------------------------------------------------------
* gain.sp    Open-loop ac response around a 1.2 V operating point
* ----------------------------------------------------------------------------
* The input sits at the offset that the transfer sweep found, so amp rests
* at 1.2 V. The ac source drives the input first, then a current into amp.

.include header.spice
.include cells.spice
.include centre.inc
.include openloop.inc
vdiff    inp    inn  dc {centre} ac 1
iprobe   0      amp  dc 0 ac 0

.control
op
print v(amp)
ac dec 50 0.1 1g
wrdata gain.txt v(amp)
alter @vdiff[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 10 100k 100k
wrdata impedance.txt v(amp)
.endc
.end
