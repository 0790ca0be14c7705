* ----------------------------------------------------------------------------
* sine.inc    Coherent sine record of the held samples
* ----------------------------------------------------------------------------
* The deck sets gain, cycles (J) and length (M). The record starts after
* warmup clock periods at 100 kS/s. Each sample is read 5 us after the
* sampler opens, and res just before it opens.

.param amplitude = {gain > 4 ? 0.1 : 0.3}
.param frequency = {cycles / length * 100k}

* Five periods also cover the 20 us that the bias may take to start, should an
* operating point fall back to a transient one. The driver settles in about
* 2 us.
.param warmup = 5

vsource     source      0 dc 1.2 sin(1.2 {amplitude} {frequency})
vclock      clocksource 0 pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
vsupply supply      0 {vdd}
venable enablesource 0 {vdd}
.include $ROOT/bench/sources.inc
xdut    vdd 0 vin vref range enable res turvel
xadc    vddadc 0 res sample held sampler

.tran 10n {(warmup + length) * 10u + 7.5u} 0 20n
.csparam count = {length}
.csparam first = {warmup * 10u + 7.5u}

.control
run

* The samples are read by index from a 10 ns grid, because an at= time passed
* as text keeps six digits and lands up to 50 ns off late in a long record.
linearize v(held) v(source) v(res)
set tranplot = $curplot
let heldrecord  = vector(count)
let inputrecord = vector(count)
let resrecord   = vector(count)
let index   = 0
while index < count
  let reading = floor((first + index * 10u) / 10n + 0.5)
  let opening = reading - 501
  let heldrecord[index]  = v(held)[reading]
  let inputrecord[index] = v(source)[reading]
  let resrecord[index]   = v(res)[opening]
  let index = index + 1
end

setplot new
let heldrecord  = {$tranplot}.heldrecord
let inputrecord = {$tranplot}.inputrecord
let resrecord   = {$tranplot}.resrecord
wrdata held.txt heldrecord
wrdata input.txt inputrecord
wrdata res.txt resrecord
.endc
