pulsegen_chains stage delay bench, SG13G2
* ----------------------------------------------------------------------------
* stagedelay_sg13g2.sp  chain stage delays against the sizer's predictions, SG13G2
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.2

* The sizer writes the trigger, the stand-ins of the delay cells and one
* measure for the edge of interest of every chain stage, with its prediction.
.include $ROOT/build/sizer/ihp-sg13g2/ihp-sg13g2.stimulus
.include $ROOT/build/sizer/ihp-sg13g2/stagedelay.inc

.include $ROOT/benches/stagedelay.cir

.end
