* ----------------------------------------------------------------------------
* stage1.spice    PMOS-input folded-cascode first stage
* ----------------------------------------------------------------------------

.subckt stage1 vdd vss inp inn out1 vbp vbpc vbnc vbn

* ---- tail, 47.5 uA ---------------------------------------------------------
xmtail tail vbp vdd vdd sg13_hv_pmos w=76u l=2u as=30.4p ad=30.4p ps=152.8u pd=152.8u ; 19 bias units

* ---- input pair, six units a side -----------------------------------------
* Each unit is its own instance so that each takes its own mismatch draw. The
* pair is wide and short, so gm/Id rises and gm1 grows faster than the tail
* current, while the gate area grows by only a third.
xmna1 fold1 inn tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; 216 um2 a side, gm1 0.47 mS at ff_wcs
xmna2 fold1 inn tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmna3 fold1 inn tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmna4 fold1 inn tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmna5 fold1 inn tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmna6 fold1 inn tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmpa1 fold2 inp tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmpa2 fold2 inp tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmpa3 fold2 inp tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmpa4 fold2 inp tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmpa5 fold2 inp tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit
xmpa6 fold2 inp tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; matched unit

* ---- pair dummies, one at each row end, all on the pair's well ------------
xmpd1 tail tail tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; lower row end
xmpd2 tail tail tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; lower row end
xmpd3 tail tail tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; upper row end
xmpd4 tail tail tail tail sg13_hv_pmos w=72u l=0.5u as=28.8p ad=28.8p ps=144.8u pd=144.8u ; upper row end

* ---- sinks, 62.5 uA each ---------------------------------------------------
* 1.32 times the tail, so that each still carries 1.2 times the tail at the
* fast corner's cold end, where the tail's longer drain lifts it.
xmsk1 fold1 vbn vss vss sg13_hv_nmos w=75u l=4u as=30p ad=30p ps=150.8u pd=150.8u ; 0.28 V overdrive, the fold stack has no room for more
xmsk2 fold2 vbn vss vss sg13_hv_nmos w=75u l=4u as=30p ad=30p ps=150.8u pd=150.8u ; 25 bias units, 300 um2 for flicker and offset

* ---- NMOS cascodes, 38.75 uA -----------------------------------------------
xmnc1 mirror vbnc fold1 vss sg13_hv_nmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u ; below bias-unit density, lifts the fold nodes for the sinks at slow
xmnc2 out1   vbnc fold2 vss sg13_hv_nmos w=40u l=1u as=16p ad=16p ps=80.8u pd=80.8u ; matched to xmnc1

* ---- wide-swing PMOS cascode mirror ----------------------------------------
xmpm1 top1   mirror vdd  vdd sg13_hv_pmos w=62u l=4u as=24.8p ad=24.8p ps=124.8u pd=124.8u ; 0.4 V overdrive, low gm for flicker
xmpm2 top2   mirror vdd  vdd sg13_hv_pmos w=62u l=4u as=24.8p ad=24.8p ps=124.8u pd=124.8u ; matched to xmpm1
xmpc1 mirror vbpc   top1 vdd sg13_hv_pmos w=31u l=1u as=12.4p ad=12.4p ps=62.8u  pd=62.8u  ; bias-unit density
xmpc2 out1   vbpc   top2 vdd sg13_hv_pmos w=31u l=1u as=12.4p ad=12.4p ps=62.8u  pd=62.8u  ; matched to xmpc1

.ends stage1
