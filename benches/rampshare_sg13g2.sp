pulsegen ramp-share bench, SG13G2
* ----------------------------------------------------------------------------
* rampshare_sg13g2.sp  delay cell 1 ramp slope at mid-span, SG13G2
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.2

* span and cell loads
.include $ROOT/build/sizer/ihp-sg13g2/ihp-sg13g2.stimulus
.include $ROOT/build/sizer/ihp-sg13g2/delaycell.inc

.include $ROOT/benches/rampshare.cir

.end
