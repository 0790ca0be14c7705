* ----------------------------------------------------------------------------
* sampler.spice    ADC sampling switch with 4 pF hold capacitor
* ----------------------------------------------------------------------------

.subckt sampler vdd vss res sample held

* ----------------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------------
* gate_p is taken from track_b through an always-on pass gate instead of a
* third inverter. The pass gate matches the delay of xm3 and xm4, so that both
* switch gates move together and their charge injection stays symmetric.

xm1   track_b  sample   vss      vss  sg13_hv_nmos  w=2u    l=0.45u  as=0.8p  ad=0.8p  ps=4.8u   pd=4.8u        ; sharpens the 1 kohm, 5 ns input edge
xm2   track_b  sample   vdd      vdd  sg13_hv_pmos  w=4u    l=0.4u   as=1.6p  ad=1.6p  ps=8.8u   pd=8.8u        ; twice xm1 for equal edges
xm3   gate_n   track_b  vss      vss  sg13_hv_nmos  w=1u    l=0.45u  as=0.4p  ad=0.4p  ps=2.8u   pd=2.8u        ; sub-ns edge on gate_n
xm4   gate_n   track_b  vdd      vdd  sg13_hv_pmos  w=2u    l=0.4u   as=0.8p  ad=0.8p  ps=4.8u   pd=4.8u        ; twice xm3 for equal edges
xm5   gate_p   vdd      track_b  vss  sg13_hv_nmos  w=0.5u  l=0.45u  as=0.2p  ad=0.2p  ps=1.8u   pd=1.8u        ; delay matched to xm3 and xm4
xm6   gate_p   vss      track_b  vdd  sg13_hv_pmos  w=1u    l=0.4u   as=0.4p  ad=0.4p  ps=2.8u   pd=2.8u        ; delay matched to xm3 and xm4

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------
* The PMOS well is tied to vdd and never to res. A well on res would
* forward-bias the held-side p+ diffusion whenever res falls below held
* during the hold.

xm7   held     gate_n   res      vss  sg13_hv_nmos  w=4u    l=0.45u  ng=2  as=1.6p  ad=0.8p  ps=9.6u   pd=4.8u   ; low end at slow, 0.4 V to 1.4 V
xm8   held     gate_p   res      vdd  sg13_hv_pmos  w=12u   l=0.4u   ng=2  as=4.8p  ad=2.4p  ps=25.6u  pd=12.8u  ; 1.5 kohm at slow up to 2.0 V, with body effect

* charge injection dummies
* Each dummy is half its switch device, with drain and source on held, and
* takes back the channel charge that the switch leaves on held as it opens.
* Without them the pedestal moves by about 3.6 mV from 0.4 V to 2.0 V.

xm9   held     gate_p   held     vss  sg13_hv_nmos  w=2u    l=0.45u  as=0.8p  ad=0.8p  ps=4.8u   pd=4.8u        ; half of xm7, one finger
xm10  held     gate_n   held     vdd  sg13_hv_pmos  w=6u    l=0.4u   as=2.4p  ad=2.4p  ps=12.8u  pd=12.8u       ; half of xm8, one finger

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------

xc1   held     vss      cap_cmim  w=51.6u  l=51.6u                                                                ; 4 pF sampling load

.ends sampler
