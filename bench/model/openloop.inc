* ----------------------------------------------------------------------------
* openloop.inc    Op-amp in open loop with the driver's load
* ----------------------------------------------------------------------------
* Both inputs are driven, so the feedback cell's tap only loads amp with the
* string. The sampler tracks, so its 4 pF hangs on res.

vsupply  vdd    0    {vdd}
vvref    vref   0    1.2
vcommon  inn    0    1.2
vclock   sample 0    {vdd}
vrange   range  0    {vdd}
venable  enable 0    {vdd}

xbias      vdd 0 enable vbp vbpc vbnc vbn sleep bias_ref
xcore      vdd 0 inp inn amp vbp vbpc vbnc vbn sleep opamp
xfeedback  vdd 0 amp vref tap range feedback
xreservoir amp res 0 reservoir
xadc       vdd 0 res sample held sampler
