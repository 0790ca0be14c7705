* ----------------------------------------------------------------------------
* stage1.spice    PMOS-input folded-cascode first stage
* ----------------------------------------------------------------------------

.subckt stage1 vdd vss inp inn out1 vbp vbpc vbnc vbn

* ---- tail, 40 uA -----------------------------------------------------------
xmtail tail vbp vdd vdd sg13_hv_pmos w=64u l=2u as=25.6p ad=25.6p ps=128.8u pd=128.8u ; 16 bias units

* ---- input pair, four units a side -----------------------------------------
* Each unit is its own instance so that each takes its own mismatch draw.
xmna1 fold1 inn tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; 160 um2 a side
xmna2 fold1 inn tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; matched unit
xmna3 fold1 inn tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; matched unit
xmna4 fold1 inn tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; matched unit
xmpa1 fold2 inp tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; matched unit
xmpa2 fold2 inp tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; matched unit
xmpa3 fold2 inp tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; matched unit
xmpa4 fold2 inp tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; matched unit

* ---- pair dummies, one at each row end, all on the pair's well ------------
xmpd1 tail tail tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; lower row end
xmpd2 tail tail tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; lower row end
xmpd3 tail tail tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; upper row end
xmpd4 tail tail tail tail sg13_hv_pmos w=50u l=0.8u as=20p ad=20p ps=100.8u pd=100.8u ; upper row end

* ---- sinks, 50 uA each -----------------------------------------------------
xmsk1 fold1 vbn vss vss sg13_hv_nmos w=60u l=4u as=24p ad=24p ps=120.8u pd=120.8u ; 0.28 V overdrive keeps gm near the pair's
xmsk2 fold2 vbn vss vss sg13_hv_nmos w=60u l=4u as=24p ad=24p ps=120.8u pd=120.8u ; 20 bias units, 240 um2 for flicker and offset

* ---- NMOS cascodes, 30 uA --------------------------------------------------
xmnc1 mirror vbnc fold1 vss sg13_hv_nmos w=24u l=1u as=9.6p ad=9.6p ps=48.8u pd=48.8u ; 12 cascode units
xmnc2 out1   vbnc fold2 vss sg13_hv_nmos w=24u l=1u as=9.6p ad=9.6p ps=48.8u pd=48.8u ; matched to xmnc1

* ---- wide-swing PMOS cascode mirror ----------------------------------------
xmpm1 top1   mirror vdd  vdd sg13_hv_pmos w=48u l=4u as=19.2p ad=19.2p ps=96.8u pd=96.8u ; 0.4 V overdrive, low gm for flicker
xmpm2 top2   mirror vdd  vdd sg13_hv_pmos w=48u l=4u as=19.2p ad=19.2p ps=96.8u pd=96.8u ; matched to xmpm1
xmpc1 mirror vbpc   top1 vdd sg13_hv_pmos w=24u l=1u as=9.6p  ad=9.6p  ps=48.8u pd=48.8u ; 12 cascode units
xmpc2 out1   vbpc   top2 vdd sg13_hv_pmos w=24u l=1u as=9.6p  ad=9.6p  ps=48.8u pd=48.8u ; matched to xmpc1

.ends stage1
