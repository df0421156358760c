* ----------------------------------------------------------------------------
* stimulus.sp  span and sharp edge of the delay-cell bench tests
* ----------------------------------------------------------------------------

* The same names and values as the sizer writes them for SKY130.
.param span_low     = 0.6
.param span_high    = 1.2
.param span_step    = 0.15
.param span_points  = 5

.param trig_start   = 2n
.param trig_edge    = 5n
.param trig_high    = 50n
.param trig_period  = 100n

.param pulse_window = 20n

.param sharp_edge   = 20p
.param sharp_start  = 10n
