pulsegen mismatch bench, SKY130
* ----------------------------------------------------------------------------
* mismatch.sp  generator at the span ends under mismatch, SKY130
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.8
.param point    = 0

* Span and trigger as the sizer writes them.
.include $ROOT/build/sizer/sky130/sky130.stimulus

* Both span ends in one run, as a run keeps its sample across alterparam and
* reset. The second method runs at the top of the span.
.param point_stride = 'span_points - 1'
.param check_point  = 'span_points - 1'

.include $ROOT/benches/monocycle.cir

.end
