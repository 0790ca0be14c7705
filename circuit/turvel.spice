* ----------------------------------------------------------------------------
* turvel.spice    Two-range ADC driver, top level
* ----------------------------------------------------------------------------

.subckt turvel vdd vss vin vref range enable res
xbias      vdd vss enable vbp vbpc vbnc vbn sleep bias_ref
xcore      vdd vss vin inn amp vbp vbpc vbnc vbn sleep opamp
xfeedback  vdd vss amp vref inn range feedback
xreservoir amp res vss reservoir
.ends turvel
