pulsegen delay-cell bench, SG13G2
* ----------------------------------------------------------------------------
* delaycell_sg13g2.sp  delay cells and bias over the tuning span, SG13G2
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.2
.param point    = 0

* Span and sharp edge, then the cell loads and the sizer's predictions.
.include $ROOT/build/sizer/ihp-sg13g2/ihp-sg13g2.stimulus
.include $ROOT/build/sizer/ihp-sg13g2/delaycell.inc

.include $ROOT/benches/delaycell.cir

.end
