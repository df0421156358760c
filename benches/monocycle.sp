pulsegen monocycle bench, SKY130
* ----------------------------------------------------------------------------
* monocycle.sp  whole generator over the tuning span, SKY130
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.8
.param point    = 0

.include $ROOT/benches/monocycle.cir

.end
