pulsegen_outstage divider bench
* ----------------------------------------------------------------------------
* divider.sp  resistance of the output divider seen at OUT
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd = 1.8

* inputs at idle, so both drivers are off
Vsupply  VDD  0  {vdd}
Vffe     FFE  0  {vdd}
Vfre     FRE  0  0
Vsfe     SFE  0  {vdd}

xdut     FFE FRE SFE OUT VDD 0  pulsegen_outstage

Iprobe   0    OUT  0

.dc Iprobe -10u 10u 20u

.meas dc low_v       find v(out) at=-10u
.meas dc high_v      find v(out) at=10u
.meas dc divider_kohm param='(high_v-low_v)/20u/1000'
.meas dc leg_kohm     param='2*divider_kohm'

.control
set num_threads=1
.endc

.end
