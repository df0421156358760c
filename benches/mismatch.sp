pulsegen mismatch bench, SKY130
* ----------------------------------------------------------------------------
* mismatch.sp  generator at the span ends under mismatch, SKY130
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.8
.param point    = 0

* Both span ends in one run, as a run keeps its sample across alterparam and
* reset. The second method runs at the top of the span.
.param span_step   = 4
.param check_point = 4

.include $ROOT/benches/monocycle.cir

.end
