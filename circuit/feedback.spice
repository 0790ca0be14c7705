* ----------------------------------------------------------------------------
* feedback.spice    Feedback string with range switch
* ----------------------------------------------------------------------------

.subckt feedback vdd vss amp vref inn range

* ----------------------------------------------------------------------------
* Resistor string
* ----------------------------------------------------------------------------
* Net tapN sits N units above vref.

xunit8  amp   tap7  vss  rppd  w=4u  l=123.28u  ; 8 kohm, area for gain-8 ratio sigma near 0.07 %
xunit7  tap7  tap6  vss  rppd  w=4u  l=123.28u  ; matched unit
xunit6  tap6  tap5  vss  rppd  w=4u  l=123.28u  ; matched unit
xunit5  tap5  tap4  vss  rppd  w=4u  l=123.28u  ; matched unit
xunit4  tap4  tap3  vss  rppd  w=4u  l=123.28u  ; matched unit
xunit3  tap3  tap2  vss  rppd  w=4u  l=123.28u  ; matched unit
xunit2  tap2  tap1  vss  rppd  w=4u  l=123.28u  ; matched unit
xunit1  tap1  vref  vss  rppd  w=4u  l=123.28u  ; matched unit

* Lead capacitor
* The bottom plate goes on amp, which the op-amp output drives at low
* impedance. Its parasitic would load the gain-2 tap if it were on tap4.
xlead   tap4  amp   cap_cmim  w=20.8u  l=20.8u   ; 0.65 pF, inn load plus switch and string parasitics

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

* ----------------------------------------------------------------------------
* Parasitic estimates
* ----------------------------------------------------------------------------

cwire_vdd           vdd           vss  4f     ; wire estimate
cwire_amp           amp           vss  4f     ; wire estimate
cwire_vref          vref          vss  4f     ; wire estimate
cwire_inn           inn           vss  4f     ; wire estimate
cwire_range         range         vss  2f     ; wire estimate
cwire_tap7          tap7          vss  1f     ; wire estimate
cwire_tap6          tap6          vss  1f     ; wire estimate
cwire_tap5          tap5          vss  1f     ; wire estimate
cwire_tap4          tap4          vss  4f     ; wire estimate
cwire_tap3          tap3          vss  1f     ; wire estimate
cwire_tap2          tap2          vss  1f     ; wire estimate
cwire_tap1          tap1          vss  4f     ; wire estimate
cwire_select_gain2  select_gain2  vss  2f     ; wire estimate
cwire_select_gain8  select_gain8  vss  2f     ; wire estimate
cplate_lead         amp           vss  3f     ; bottom plate estimate

.ends feedback
