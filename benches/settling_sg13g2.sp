pulsegen tap settling bench, SG13G2
* ----------------------------------------------------------------------------
* settling_sg13g2.sp  divider tap after a VTUNE step, SG13G2
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd = 1.2

* span from the sizer's stimulus include
.include $ROOT/build/sizer/ihp-sg13g2/ihp-sg13g2.stimulus

.include $ROOT/benches/settling.cir

.end
