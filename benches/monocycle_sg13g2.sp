pulsegen monocycle bench, SG13G2
* ----------------------------------------------------------------------------
* monocycle_sg13g2.sp  whole generator over the tuning span, SG13G2
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.2
.param point    = 0

* Span and trigger as the sizer writes them.
.include $ROOT/build/sizer/ihp-sg13g2/ihp-sg13g2.stimulus

* every span point, the second method at mid-span
.param point_stride = 1
.param check_point  = '(span_points - 1) / 2'

.include $ROOT/benches/monocycle.cir

.end
