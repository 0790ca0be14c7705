* ----------------------------------------------------------------------------
* feedback.spice    Feedback string with range switch
* ----------------------------------------------------------------------------

.subckt feedback vdd vss amp vref inn range

* ----------------------------------------------------------------------------
* Resistor string
* ----------------------------------------------------------------------------
* Net tapN sits N units above vref. Each unit is two series halves, drawn
* on either side of the row's centre.

xunit8a  amp   mid8  vss  rppd  w=4u  l=61.64u  ; half of an 8 kohm unit, whose area sets gain-8 ratio sigma near 0.07 %
xunit8b  mid8  tap7  vss  rppd  w=4u  l=61.64u  ; matched half
xunit7a  tap7  mid7  vss  rppd  w=4u  l=61.64u  ; matched half
xunit7b  mid7  tap6  vss  rppd  w=4u  l=61.64u  ; matched half
xunit6a  tap6  mid6  vss  rppd  w=4u  l=61.64u  ; matched half
xunit6b  mid6  tap5  vss  rppd  w=4u  l=61.64u  ; matched half
xunit5a  tap5  mid5  vss  rppd  w=4u  l=61.64u  ; matched half
xunit5b  mid5  tap4  vss  rppd  w=4u  l=61.64u  ; matched half
xunit4a  tap4  mid4  vss  rppd  w=4u  l=61.64u  ; matched half
xunit4b  mid4  tap3  vss  rppd  w=4u  l=61.64u  ; matched half
xunit3a  tap3  mid3  vss  rppd  w=4u  l=61.64u  ; matched half
xunit3b  mid3  tap2  vss  rppd  w=4u  l=61.64u  ; matched half
xunit2a  tap2  mid2  vss  rppd  w=4u  l=61.64u  ; matched half
xunit2b  mid2  tap1  vss  rppd  w=4u  l=61.64u  ; matched half
xunit1a  tap1  mid1  vss  rppd  w=4u  l=61.64u  ; matched half
xunit1b  mid1  vref  vss  rppd  w=4u  l=61.64u  ; matched half

* Lead capacitor
* The bottom plate goes on amp, which the op-amp output drives at low
* impedance. Its parasitic would load the gain-2 tap if it were on tap4.
xlead   tap4  amp   cap_cmim  w=22.8u  l=22.8u   ; 0.78 pF, matches the drawn tap4 load so the gain-2 divider stays flat

* ----------------------------------------------------------------------------
* Range buffer
* ----------------------------------------------------------------------------

xbuffer1n  select_gain2  range         vss  vss  sg13_hv_nmos  w=1u  l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u   ; static select, light load on range
xbuffer1p  select_gain2  range         vdd  vdd  sg13_hv_pmos  w=2u  l=0.4u   as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u   ; static select, light load on range
xbuffer2n  select_gain8  select_gain2  vss  vss  sg13_hv_nmos  w=1u  l=0.45u  as=0.4p  ad=0.4p  ps=2.8u  pd=2.8u   ; static select
xbuffer2p  select_gain8  select_gain2  vdd  vdd  sg13_hv_pmos  w=2u  l=0.4u   as=0.8p  ad=0.8p  ps=4.8u  pd=4.8u   ; static select

* ----------------------------------------------------------------------------
* Range switches
* ----------------------------------------------------------------------------

* Gain 2, on while range is low
xgain2n  tap4  select_gain2  inn  vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.6p  ad=1.6p  ps=8.8u   pd=8.8u    ; under 2 kohm at ss, 2.7 V, 85 C, taps 0.9 V to 1.5 V
xgain2p  tap4  select_gain8  inn  vdd  sg13_hv_pmos  w=9u  l=0.4u   as=3.6p  ad=3.6p  ps=18.8u  pd=18.8u   ; under 2 kohm at ss, 2.7 V, 85 C, taps 0.9 V to 1.5 V

* Gain 8, on while range is high
xgain8n  tap1  select_gain8  inn  vss  sg13_hv_nmos  w=4u  l=0.45u  as=1.6p  ad=1.6p  ps=8.8u   pd=8.8u    ; same as gain 2 switch
xgain8p  tap1  select_gain2  inn  vdd  sg13_hv_pmos  w=9u  l=0.4u   as=3.6p  ad=3.6p  ps=18.8u  pd=18.8u   ; same as gain 2 switch

.ends feedback
