pulsegen_chains stage delay bench
* ----------------------------------------------------------------------------
* stagedelay.sp  chain stage delays against the sizer's predictions, SKY130
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.8

* The sizer writes the trigger, the stand-ins of the delay cells and one
* measure for the edge of interest of every chain stage, with its prediction.
.include $ROOT/build/sizer/sky130/sky130.stimulus
.include $ROOT/build/sizer/sky130/stagedelay.inc

.include $ROOT/benches/stagedelay.cir

.end
