* Turvel droop bench: sampler hold while res falls
* ----------------------------------------------------------------------------
* droop.sp    Droop of a 2.0 V sample as res falls to 0.4 V
* ----------------------------------------------------------------------------
* res is driven through the 4.2 kohm isolation resistor of the reservoir. The
* clock starts high, so the operating point is solved with the switch closed
* and held at 2.0 V. res falls 1 us into the second hold and has settled at
* 0.4 V long before the read.

vsupply  vdd     0       {vdd}
vsource  source  0       pwl(0 2.0 13.5u 2.0 13.505u 0.4)
riso     source  res     4.2k
vclock   clock   0       pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
rclock   clock   sample  1k
xadc     vdd     0       res  sample  held  sampler

.tran 5n 18u 0 10n

.control
run
meas tran opened  find v(held) at=12.55u
meas tran read    find v(held) at=17.5u
meas tran resread find v(res)  at=17.5u
let droop_mv = abs(read - opened) * 1e3
let held_v   = opened
let res_v    = resread
print held_v res_v droop_mv
.endc
.end
