pulsegen tap settling bench, SKY130
* ----------------------------------------------------------------------------
* settling.sp  divider tap after a VTUNE step, SKY130
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd = 1.8

* span from the sizer's stimulus include
.include $ROOT/build/sizer/sky130/sky130.stimulus

.include $ROOT/benches/settling.cir

.end
