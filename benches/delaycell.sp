pulsegen delay-cell bench, SKY130
* ----------------------------------------------------------------------------
* delaycell.sp  delay cells and bias over the tuning span, SKY130
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.8
.param point    = 0

* Span and sharp edge, then the cell loads and the sizer's predictions.
.include $ROOT/build/sizer/sky130/sky130.stimulus
.include $ROOT/build/sizer/sky130/delaycell.inc

.include $ROOT/benches/delaycell.cir

.end
