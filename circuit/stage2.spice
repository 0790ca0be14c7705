* ----------------------------------------------------------------------------
* stage2.spice    Class-A common-source second stage
* ----------------------------------------------------------------------------

.subckt stage2 vdd vss out1 amp vbp sleep

xmdrv amp out1 vss vss sg13_hv_nmos w=96u  l=1.5u as=38.4p ad=38.4p  ps=192.8u pd=192.8u ; long, lifts out1 over the fold stack
xmsrc amp vbp  vdd vdd sg13_hv_pmos w=240u l=2u as=96p    ad=96p    ps=480.8u pd=480.8u ; 60 bias units, 150 uA

* ---- power-down clamp -------------------------------------------------------
* Holds the driver off, so that amp floats and rests at vref through the string.
xmclamp out1 sleep vss vss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; small, adds little load to out1

* ---- Miller compensation ---------------------------------------------------
xrz  out1 zero vss rppd w=2u l=7.5u                   ; about 1 kohm, above 1/gm2
xcc  zero amp  cap_cmim w=62u   l=62u                 ; 5.8 pF, scaled with gm1 so that the unity-gain frequency stays near 13 MHz at fast, bottom plate on the driven output

.ends stage2
