pulsegen monocycle bench, SG13G2
* ----------------------------------------------------------------------------
* monocycle_sg13g2.sp  whole generator over the tuning span, SG13G2
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.2
.param point    = 0

* all five span points, the second method at mid-span
.param span_step   = 1
.param check_point = 2

.include $ROOT/benches/monocycle.cir

.end
