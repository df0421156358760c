* ----------------------------------------------------------------------------
* rampshare.cir  cell 1 ramp slope and crossing at mid-span
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources, cells and loads
* ----------------------------------------------------------------------------

.param vtune    = '(span_low + span_high) / 2'

Vsupply  VDD   0     {vdd}
Vsource  VSRC  0     {vtune}
Rsource  VSRC  VTUNE 10k

* One rising edge of 20 ps at 5 ns, after the operating point.
Vin      IN    0     pwl(0 0 5n 0 5.02n {vdd})

xbias    VTUNE VX NB PB V0 VDD 0  pulsegen_bias
xcell1   IN OUT1 VX NB PB V0 VDD 0  pulsegen_delay1
xcell2   IN OUT2 VX NB PB V0 VDD 0  pulsegen_delay2
Cout1    OUT1  0  {out1_ff}
Cout2    OUT2  0  {out2_ff}

* ----------------------------------------------------------------------------
* Slope
* ----------------------------------------------------------------------------

* The slope is read between a quarter and three quarters of the way from the
* pedestal to the tap. Below that the ramp source's drain shares its charge
* with the ramp as the switch closes, and above it the pair turns on.
.control
set num_threads=1
tran 1p 12n

meas tran pedestal_v find v(v0) at=4n
meas tran tap_v      find v(vx) at=4n
let low_v  = pedestal_v + 0.25 * (tap_v - pedestal_v)
let high_v = pedestal_v + 0.75 * (tap_v - pedestal_v)
meas tran low_s  when v(xcell1.ramp)=$&low_v  rise=1 from=5n
meas tran high_s when v(xcell1.ramp)=$&high_v rise=1 from=5n

let ramp_ps_per_v = 1e12 * (high_s - low_s) / (high_v - low_v)
echo "ramp_ps_per_v = $&ramp_ps_per_v"

* ramp source drain below VDD at both levels
meas tran source_low_v  find v(xcell1.src) at=$&low_s
meas tran source_high_v find v(xcell1.src) at=$&high_s
meas tran supply_v      find v(vdd)        at=4n
let headroom_low_v  = supply_v - source_low_v
let headroom_high_v = supply_v - source_high_v
echo "headroom_low_v = $&headroom_low_v"
echo "headroom_high_v = $&headroom_high_v"

* Crossing from the switch gate's fall to the ramp reaching the tap, the
* span that the sizer's crossing time covers, per volt of that span.
let gate_level = supply_v / 2
meas tran gate_s  when v(xcell1.inb)=$&gate_level fall=1 from=5n
meas tran cross_s when v(xcell1.ramp)=v(vx) rise=1 from=5n
let crossing_ps_per_v = 1e12 * (cross_s - gate_s) / (tap_v - pedestal_v)
echo "crossing_ps_per_v = $&crossing_ps_per_v"
.endc
