pulsegen ramp-share bench, SKY130
* ----------------------------------------------------------------------------
* rampshare.sp  delay cell 1 ramp slope at mid-span, SKY130
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.8

* span and cell loads
.include $ROOT/build/sizer/sky130/sky130.stimulus
.include $ROOT/build/sizer/sky130/delaycell.inc

.include $ROOT/benches/rampshare.cir

.end
