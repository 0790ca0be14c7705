* Turvel bias bench: core current against supply
* ----------------------------------------------------------------------------
* bias.sp    Line regulation and start-up kick of the reference
* ----------------------------------------------------------------------------
* The start-up kick must stay off once the core runs. A pull-down too weak for
* its pull-up leaves it on when cold, and the kick current then rises with the
* supply, so the line regulation over 2.7 V to 3.6 V shows it.

vsupply vdd 0 {vdd}
renable vdd enable 1k
xbias   vdd 0 enable vbp vbpc vbnc vbn sleep bias_ref

* ---- stage gates --------------------------------------------------------------
cbp  vbp  0 2p
cbn  vbn  0 0.5p
cbnc vbnc 0 0.1p
cbpc vbpc 0 0.1p

.control
dc vsupply 2.7 3.6 0.05
let core = v(xbias.nsrc)
let last = length(core) - 1
let core_low = core[0]
let core_high = core[last]
let sense_high_v = v(xbias.sense)[last]
let line_pct_per_v = (core_high - core_low) / core_low / 0.9 * 100
print line_pct_per_v sense_high_v
.endc
.end
