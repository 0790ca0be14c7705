* Turvel model bench: slew rate of the op-amp
* ----------------------------------------------------------------------------
* slew.sp    Open-loop response to 0.6 V differential input steps
* ----------------------------------------------------------------------------
* A 0.3 V overdrive turns the input pair fully to one side, so amp slews
* through the middle of its range from rail to rail. The input edges take
* 20 ns, because a 5 ns edge left the macromodel's timestep too small at tt
* and slow with the larger feedback string, and either is far shorter than
* the slew.

.include header.spice
.include cells.spice
.include openloop.inc
vdiff    inp    inn  pwl(0 -0.3 5u -0.3 5.02u 0.3 15u 0.3 15.02u -0.3)

.tran 2n 25u 0 2n

.control
run
wrdata slew.txt v(amp)
.endc
.end
