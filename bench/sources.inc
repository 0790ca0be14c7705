* ----------------------------------------------------------------------------
* sources.inc    Reference, pins and source impedances
* ----------------------------------------------------------------------------
* The deck defines gain and drives nodes supply, source and clocksource.

* ---- level above the leaf cells --------------------------------------------
.include $ROOT/circuit/turvel.spice

.param rangelevel = {gain > 4 ? vdd : 0}

* ---- supplies and reference ------------------------------------------------
* The sampler runs from the ADC's own supply, so vsupply carries the driver alone.
rsupply   supply      vdd 1
vadc      adcsupply   0 {vdd}
radc      adcsupply   vddadc 1
vvref     refsource   0 1.2
rvref     refsource   vref 10

* ---- source impedances -----------------------------------------------------
rsource   source      vin 1k
vrange    rangesource 0 {rangelevel}
rrange    rangesource range 1k
rsample   clocksource sample 1k
