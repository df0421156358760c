* ----------------------------------------------------------------------------
* standin.sp  resistor and capacitor stand-in of the bias cell's tap
* ----------------------------------------------------------------------------

* Span as the sizer writes it in its stimulus include.
.param span_low  = 0.6
.param span_high = 1.2

* The tap follows VTUNE through Rtap onto Ctap, a time constant of 1 us
* with the bench's 10 kOhm, and the bias outputs idle. Tests change Rtap,
* Ctap and the kick Ikick by their text.
.subckt pulsegen_bias VTUNE VX NB PB V0 VDD VSS
Rtap   VTUNE VX   990k
Ctap   VX    VSS  1p
Ikick  VSS   VX   0
Rnb    NB    VSS  1k
Rpb    PB    VSS  1k
Rv0    V0    VSS  1k
.ends
