* ----------------------------------------------------------------------------
* opamp.spice    Two-stage op-amp core
* ----------------------------------------------------------------------------

.subckt opamp vdd vss inp inn amp vbp vbpc vbnc vbn sleep
xstage1 vdd vss inp inn out1 vbp vbpc vbnc vbn stage1
xstage2 vdd vss out1 amp vbp sleep stage2

* ---- dummies of the drawn core ----------------------------------------------
* One unit at each row end, every terminal on the row's body. The pair's
* dummies sit in its well on tail, so they are in stage1.
xdsink1 vss vss vss vss sg13_hv_nmos w=37.5u l=4u as=15p   ad=15p   ps=75.8u pd=75.8u ; sink row
xdsink2 vss vss vss vss sg13_hv_nmos w=37.5u l=4u as=15p   ad=15p   ps=75.8u pd=75.8u ; sink row
xdncas1 vss vss vss vss sg13_hv_nmos w=20u   l=1u as=8p    ad=8p    ps=40.8u pd=40.8u ; NMOS cascode row
xdncas2 vss vss vss vss sg13_hv_nmos w=20u   l=1u as=8p    ad=8p    ps=40.8u pd=40.8u ; NMOS cascode row
xdpcas1 vdd vdd vdd vdd sg13_hv_pmos w=15.5u l=1u as=6.2p  ad=6.2p  ps=31.8u pd=31.8u ; PMOS cascode row
xdpcas2 vdd vdd vdd vdd sg13_hv_pmos w=15.5u l=1u as=6.2p  ad=6.2p  ps=31.8u pd=31.8u ; PMOS cascode row
xdmirr1 vdd vdd vdd vdd sg13_hv_pmos w=31u   l=4u as=12.4p ad=12.4p ps=62.8u pd=62.8u ; PMOS mirror row
xdmirr2 vdd vdd vdd vdd sg13_hv_pmos w=31u   l=4u as=12.4p ad=12.4p ps=62.8u pd=62.8u ; PMOS mirror row

.ends opamp
