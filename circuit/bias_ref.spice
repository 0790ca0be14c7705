* ----------------------------------------------------------------------------
* bias_ref.spice    Beta-multiplier reference with start-up and bias legs
* ----------------------------------------------------------------------------

.subckt bias_ref vdd vss enable vbp vbpc vbnc vbn sleep

* ---- core, 5 uA per branch -------------------------------------------------
* Each rppd is drawn as straight bars joined in Metal1, one instance a bar,
* because a bent rppd PCell counts its bends in the length.
xmna  ngate ngate vss    vss sg13_hv_nmos w=10u l=2u as=4p   ad=4p   ps=20.8u pd=20.8u  ; unit S
xmnb  pgate ngate nsrc   vss sg13_hv_nmos w=40u l=2u as=16p  ad=16p  ps=80.8u pd=80.8u  ; K = 4
xrcore1 nsrc   nsrc1  vss    rppd w=1u l=30.5u                                          ; sets 5 uA, bar 1 of 2
xrcore2 nsrc1  vss    vss    rppd w=1u l=30.5u                                          ; bar 2 of 2
xmpa  ngate pgate vdd    vdd sg13_hv_pmos w=8u  l=2u as=3.2p ad=3.2p ps=16.8u pd=16.8u  ; 1:1 mirror, bias-unit density
xmpb  pgate pgate vdd    vdd sg13_hv_pmos w=8u  l=2u as=3.2p ad=3.2p ps=16.8u pd=16.8u  ; matched to xmpa

* ---- start-up --------------------------------------------------------------
* The pull-up stays on while enabled, so the sense node is high whenever the
* core is off. In power-down it is cut and sense is held low, because the kick
* would otherwise fight the pgate pull-up and draw current.
xmspu sense vss   spsw   vdd sg13_hv_pmos w=0.5u l=40u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; about 1.2 uA at tt
xmscut spsw sleep vdd    vdd sg13_hv_pmos w=1u  l=0.4u as=0.4p ad=0.4p ps=2.8u  pd=2.8u   ; series cut, far below the pull-up's resistance
xmshold sense sleep vss  vss sg13_hv_nmos w=1u  l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u  ; sense low in power-down
xmsns sense ngate vss    vss sg13_hv_nmos w=16u l=1u as=6.4p ad=6.4p ps=32.8u pd=32.8u  ; holds sense low with ngate near Vth, cold and fast
xmskk pgate sense vss    vss sg13_hv_nmos w=1u  l=2u as=0.4p ad=0.4p ps=2.8u  pd=2.8u   ; kick into the mirror

* ---- bias legs, 2.5 uA each ------------------------------------------------
xlbp  vbp   ngate vss    vss sg13_hv_nmos w=5u  l=2u as=2p   ad=2p   ps=10.8u pd=10.8u  ; half of S
xrbp  vbp   vbp   vdd    vdd sg13_hv_pmos w=4u  l=2u as=1.6p ad=1.6p ps=8.8u  pd=8.8u   ; tail and stage-2 unit

xlbn  vbn   pgate vdd    vdd sg13_hv_pmos w=4u  l=2u as=1.6p ad=1.6p ps=8.8u  pd=8.8u   ; half of mirror
xrbn  vbn   vbn   vss    vss sg13_hv_nmos w=3u  l=4u as=1.2p ad=1.2p ps=6.8u  pd=6.8u   ; sink unit

xlbnc vbnc  pgate vdd    vdd sg13_hv_pmos w=4u  l=2u as=1.6p ad=1.6p ps=8.8u  pd=8.8u   ; half of mirror
xrbnc vbnc  vbnc  nlift  vss sg13_hv_nmos w=2u  l=1u as=0.8p ad=0.8p ps=4.8u  pd=4.8u   ; cascode unit
xrnc1   nlift  nlift1 vss    rppd w=0.5u l=50u                                          ; sink drain headroom, bar 1 of 6
xrnc2   nlift1 nlift2 vss    rppd w=0.5u l=50u                                          ; bar 2 of 6
xrnc3   nlift2 nlift3 vss    rppd w=0.5u l=50u                                          ; bar 3 of 6
xrnc4   nlift3 nlift4 vss    rppd w=0.5u l=50u                                          ; bar 4 of 6
xrnc5   nlift4 nlift5 vss    rppd w=0.5u l=50u                                          ; bar 5 of 6
xrnc6   nlift5 vss    vss    rppd w=0.5u l=50u                                          ; bar 6 of 6

xlbpc vbpc  ngate vss    vss sg13_hv_nmos w=5u  l=2u as=2p   ad=2p   ps=10.8u pd=10.8u  ; half of S
xrbpc vbpc  vbpc  plift  vdd sg13_hv_pmos w=2u  l=1u as=0.8p ad=0.8p ps=4.8u  pd=4.8u   ; cascode unit
xrpc1   vdd    plift1 vss    rppd w=0.5u l=47.5u                                        ; mirror drain headroom, bar 1 of 8
xrpc2   plift1 plift2 vss    rppd w=0.5u l=47.5u                                        ; bar 2 of 8
xrpc3   plift2 plift3 vss    rppd w=0.5u l=47.5u                                        ; bar 3 of 8
xrpc4   plift3 plift4 vss    rppd w=0.5u l=47.5u                                        ; bar 4 of 8
xrpc5   plift4 plift5 vss    rppd w=0.5u l=47.5u                                        ; bar 5 of 8
xrpc6   plift5 plift6 vss    rppd w=0.5u l=47.5u                                        ; bar 6 of 8
xrpc7   plift6 plift7 vss    rppd w=0.5u l=47.5u                                        ; bar 7 of 8
xrpc8   plift7 plift  vss    rppd w=0.5u l=47.5u                                        ; bar 8 of 8

* ---- enable input ------------------------------------------------------------
* The pin drives only this Schmitt trigger. Its output trip is buffered by two
* inverters into sleep, and the feedback pair takes its gates from sleep, so
* the loop snaps as soon as trip reaches the first inverter's threshold and
* sleep and awake stay at their rails until then. Fed back from its own
* output, the trigger crept to near half the supply before it snapped, and
* the pull switches followed. The long devices and the weak first inverter
* keep the crowbar current within about 3 uA over process, supply and
* temperature.
xmstn1 stn    enable vss    vss sg13_hv_nmos w=0.5u l=20u as=0.2p ad=0.2p ps=1.8u pd=1.8u   ; VT+ near 0.6 vdd with xmstn3
xmstn2 trip   enable stn    vss sg13_hv_nmos w=1u   l=2u  as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; output edge only
xmstn3 vdd    sleep  stn    vss sg13_hv_nmos w=0.3u l=20u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; feedback, sets the hysteresis and the crowbar current
xmstp1 stp    enable vdd    vdd sg13_hv_pmos w=1u   l=20u as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; VT- near 0.4 vdd with xmstp3
xmstp2 trip   enable stp    vdd sg13_hv_pmos w=2u   l=2u  as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; output edge only
xmstp3 vss    sleep  stp    vdd sg13_hv_pmos w=0.3u l=20u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; feedback, sets the hysteresis and the crowbar current

xmrdn  ready  trip   vss    vss sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u   ; weak, as trip rests near its threshold before the snap
xmrdp  ready  trip   vdd    vdd sg13_hv_pmos w=0.5u l=5u  as=0.2p ad=0.2p ps=1.8u pd=1.8u   ; twice the NMOS ratio, threshold near half the supply
xmsln  sleep  ready  vss    vss sg13_hv_nmos w=1u   l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; drives sleep, the pull switches and the feedback pair
xmslp  sleep  ready  vdd    vdd sg13_hv_pmos w=2u   l=0.4u  as=0.8p ad=0.8p ps=4.8u pd=4.8u ; twice the NMOS for equal edges

xmawn  awake  sleep  vss    vss sg13_hv_nmos w=1u   l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; complement for the PMOS pull-ups
xmawp  awake  sleep  vdd    vdd sg13_hv_pmos w=2u   l=0.4u  as=0.8p ad=0.8p ps=4.8u pd=4.8u ; twice the NMOS for equal edges

* ---- power-down ----------------------------------------------------------------
* Every gate line is pulled to the rail that turns its devices off, so no
* branch of the core, legs or stages conducts.
xmoffng ngate sleep vss  vss sg13_hv_nmos w=1u  l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u  ; core NMOS off
xmoffpg pgate awake vdd  vdd sg13_hv_pmos w=2u  l=0.4u  as=0.8p ad=0.8p ps=4.8u pd=4.8u  ; core PMOS off
xmoffbp vbp   awake vdd  vdd sg13_hv_pmos w=4u  l=0.4u  as=1.6p ad=1.6p ps=8.8u pd=8.8u  ; tail and stage-2 source off, the largest gate line
xmoffpc vbpc  awake vdd  vdd sg13_hv_pmos w=2u  l=0.4u  as=0.8p ad=0.8p ps=4.8u pd=4.8u  ; PMOS cascodes off
xmoffbn vbn   sleep vss  vss sg13_hv_nmos w=2u  l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u  ; sinks off, their long gates
xmoffnc vbnc  sleep vss  vss sg13_hv_nmos w=1u  l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u  ; NMOS cascodes off

.ends bias_ref
