* ----------------------------------------------------------------------------
* reservoir.spice    Output isolation resistor and reservoir capacitor
* ----------------------------------------------------------------------------

.subckt reservoir amp res vss

* ----------------------------------------------------------------------------
* Isolation resistor
* ----------------------------------------------------------------------------

* Riso sets the noise bandwidth that the sampling capacitor holds. Its corner
* with Cres and Cs, 1.6 MHz, lies near the gain-8 loop's crossover, and the
* held sample tracks a 1.6 V step to 0.1 mV within 1.21 us at ff_wcs, under
* half the 2.5 us track window. The quieter op-amp pays for the wider band.
xriso  amp  res  vss  rppd  w=1.23u  l=19.8u   ; 4.2 kohm, 0.56 V peak in the fast step, about 0.11 mA/um

* ----------------------------------------------------------------------------
* Reservoir capacitor
* ----------------------------------------------------------------------------
* Cres is split in four because the kit allows at most 8 pF per MIM device.

xcres1  res  vss  cap_cmim  w=57.7u  l=57.7u   ; 5 pF, quarter of 20 pF
xcres2  res  vss  cap_cmim  w=57.7u  l=57.7u   ; 5 pF, quarter of 20 pF
xcres3  res  vss  cap_cmim  w=57.7u  l=57.7u   ; 5 pF, quarter of 20 pF
xcres4  res  vss  cap_cmim  w=57.7u  l=57.7u   ; 5 pF, quarter of 20 pF

.ends reservoir
