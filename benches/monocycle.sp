pulsegen monocycle bench, SKY130
* ----------------------------------------------------------------------------
* monocycle.sp  whole generator over the tuning span, SKY130
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.8
.param point    = 0

* Span and trigger as the sizer writes them.
.include $ROOT/build/sizer/sky130/sky130.stimulus

* every span point, the second method at mid-span
.param point_stride = 1
.param check_point  = '(span_points - 1) / 2'

.include $ROOT/benches/monocycle.cir

.end
