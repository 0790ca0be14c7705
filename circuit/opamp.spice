* ----------------------------------------------------------------------------
* opamp.spice    Two-stage op-amp core
* ----------------------------------------------------------------------------

.subckt opamp vdd vss inp inn amp vbp vbpc vbnc vbn sleep
xstage1 vdd vss inp inn out1 vbp vbpc vbnc vbn stage1
xstage2 vdd vss out1 amp vbp sleep stage2

* ---- dummies of the drawn core ----------------------------------------------
* One unit at each row end, every terminal on the row's body. The pair's
* dummies sit in its well on tail, so they are in stage1.
xdsink1 vss vss vss vss sg13_hv_nmos w=30u l=4u as=12p  ad=12p  ps=60.8u pd=60.8u ; sink row
xdsink2 vss vss vss vss sg13_hv_nmos w=30u l=4u as=12p  ad=12p  ps=60.8u pd=60.8u ; sink row
xdncas1 vss vss vss vss sg13_hv_nmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u ; NMOS cascode row
xdncas2 vss vss vss vss sg13_hv_nmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u ; NMOS cascode row
xdpcas1 vdd vdd vdd vdd sg13_hv_pmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u ; PMOS cascode row
xdpcas2 vdd vdd vdd vdd sg13_hv_pmos w=12u l=1u as=4.8p ad=4.8p ps=24.8u pd=24.8u ; PMOS cascode row
xdmirr1 vdd vdd vdd vdd sg13_hv_pmos w=24u l=4u as=9.6p ad=9.6p ps=48.8u pd=48.8u ; PMOS mirror row
xdmirr2 vdd vdd vdd vdd sg13_hv_pmos w=24u l=4u as=9.6p ad=9.6p ps=48.8u pd=48.8u ; PMOS mirror row

.ends opamp
