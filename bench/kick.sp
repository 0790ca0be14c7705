* Turvel kick bench: res recovery after the sampler's kick
* ----------------------------------------------------------------------------
* kick.sp    Settling of res after a track edge from a held 0.4 V
* ----------------------------------------------------------------------------
* The switch tracks 0.4 V up to 2.5 us. The source steps to 2.0 V during the
* hold, so the track edge at 10 us closes the switch onto a held 0.4 V.

vsupply  vdd     0       {vdd}

* op-amp output
* The op-amp stands as a source behind 1 kohm. Its open-loop output
* resistance at 100 kHz is 791 ohm to 949 ohm over the corners, and at the
* 2 MHz to 3 MHz of the reservoir's recovery the gain-8 loop gain is below one
* and lowers it little. The figure is therefore rounded up, rather than taking
* the closed-loop value at low frequency.
vamp     source  0       pwl(0 0.4 4u 0.4 4.005u 2.0)
rout     source  amp     1k
xdut     amp     res     0       reservoir

* sample clock
vclock   clock   0       pulse({vdd} 0 2.495u 5n 5n 7.495u 10u)
rclock   clock   sample  1k
xadc     vdd     0       res     sample  held  sampler

.csparam supply = {vdd}

.control
tran 1n 12.6u 0 1n

* Readings go to /dev/null, so that only the figures print as name = value
* lines in the log.
let half = supply / 2
let low = supply / 10
let high = supply * 0.9
meas tran track when v(sample) = half rise = 1 from = 5u > /dev/null
meas tran start when v(sample) = low rise = 1 from = 5u > /dev/null

* The window ends where sample starts to fall, at 90 % of the supply. By its
* 50 % point the switch gates have already moved, and their coupling lifts res
* by 0.15 mV.
meas tran close when v(sample) = high fall = 1 from = 5u > /dev/null
meas tran before find v(res) at = start > /dev/null
meas tran final find v(res) at = close > /dev/null
meas tran lowest min v(res) from = track to = close > /dev/null

* last exit from the 0.2 mV band
* The last time point outside the band is found on the vectors, and the
* crossing is interpolated between it and the next one.
let tolerance = 0.2m
let error = abs(v(res) - final)
let outside = (time ge track) and (time le close) and (error gt tolerance)
let settle_us = 0
if vecmax(outside) gt 0
  let index = vecmax(outside * vector(length(time)))
  let next = index + 1
  let t1 = time[index]
  let t2 = time[next]
  let e1 = error[index]
  let e2 = error[next]
  let crossing = t2
  if e2 lt tolerance
    let crossing = t1 + (e1 - tolerance) / (e1 - e2) * (t2 - t1)
  end
  let settle_us = (crossing - track) * 1e6
end
if settle_us lt 0
  let settle_us = 0
end
let kick_depth_mv = (before - lowest) * 1e3

echo settle_us = $&settle_us
echo kick_depth_mv = $&kick_depth_mv
.endc

.end
