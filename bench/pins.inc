* ----------------------------------------------------------------------------
* pins.inc    Reference, supplies and pin source impedances
* ----------------------------------------------------------------------------
* The deck drives nodes supply, source, clocksource, enablesource and
* rangesource.

* ---- level above the leaf cells --------------------------------------------
.include $ROOT/circuit/turvel.spice

* ---- supplies and reference ------------------------------------------------
* The sampler runs from the ADC's own supply, so vsupply carries the driver alone.
rsupply   supply      vdd 1
vadc      adcsupply   0 {vdd}
radc      adcsupply   vddadc 1
vvref     refsource   0 1.2
rvref     refsource   vref 10

* ---- source impedances -----------------------------------------------------
rsource   source       vin 1k
rrange    rangesource  range 1k
rsample   clocksource  sample 1k
renable   enablesource enable 1k
