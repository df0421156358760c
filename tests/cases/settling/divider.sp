* ----------------------------------------------------------------------------
* divider.sp  divider stand-in of the bias cell's tap
* ----------------------------------------------------------------------------

.param span_low  = 0.6
.param span_high = 1.2

* 700 kOhm from VTUNE to the tap and 1.3 MOhm on to VDD, with 1.5 pF, so the
* tap ends 0.35 of the way from VTUNE to VDD and settles against the
* Thevenin resistance of both legs.
.subckt pulsegen_bias VTUNE VX NB PB V0 VDD VSS
Rbottom VTUNE VX   700k
Rtop    VX    VDD  1.3meg
Ctap    VX    VSS  1.5p
Rnb     NB    VSS  1k
Rpb     PB    VSS  1k
Rv0     V0    VSS  1k
.ends
