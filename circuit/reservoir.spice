* ----------------------------------------------------------------------------
* reservoir.spice    Output isolation resistor and reservoir capacitor
* ----------------------------------------------------------------------------

.subckt reservoir amp res vss

* ----------------------------------------------------------------------------
* Isolation resistor
* ----------------------------------------------------------------------------

xriso  amp  res  vss  rppd  w=4u  l=30.7u   ; 2 kohm, 4u wide for the 0.8 mA step peak

* ----------------------------------------------------------------------------
* Reservoir capacitor
* ----------------------------------------------------------------------------
* Cres is split in four because the kit allows at most 8 pF per MIM device.

xcres1  res  vss  cap_cmim  w=57.7u  l=57.7u   ; 5 pF, quarter of 20 pF
xcres2  res  vss  cap_cmim  w=57.7u  l=57.7u   ; 5 pF, quarter of 20 pF
xcres3  res  vss  cap_cmim  w=57.7u  l=57.7u   ; 5 pF, quarter of 20 pF
xcres4  res  vss  cap_cmim  w=57.7u  l=57.7u   ; 5 pF, quarter of 20 pF

.ends reservoir
