* ----------------------------------------------------------------------------
* standins.sp  ideal stand-ins of the bias and both delay cells
* ----------------------------------------------------------------------------

* Loads and predictions as the sizer writes them, with no fixed part.
.param out1_ff   = 10f
.param out2_ff   = 10f
.param fixed1_tt = 0  fixed2_tt = 0  delay1_tt = 900
.param fixed1_ss = 0  fixed2_ss = 0  delay1_ss = 900
.param fixed1_ff = 0  fixed2_ff = 0  delay1_ff = 900
.param pedestal_tt = 0.65  crossing1_tt = 1000
.param pedestal_ss = 0.65  crossing1_ss = 1000
.param pedestal_ff = 0.65  crossing1_ff = 1000

* The tap follows VTUNE through 1 MOhm, the pedestal is 0.7 V and the
* other bias outputs are idle.
.subckt pulsegen_bias VTUNE VX NB PB V0 VDD VSS
Rtap   VTUNE VX   1meg
Rleak  VX    VSS  1g
Rnb    NB    VSS  1k
Rpb    PB    VSS  1k
Vv0    V0    VSS  0.7
.ends

* Cell 1 never switches, as a pair with a shorted tail, and its ramp stays
* at the pedestal.
.subckt pulsegen_delay1 IN OUT VX NB PB V0 VDD VSS
Rout   OUT   VSS  1k
Rramp  RAMP  V0   1k
Binb   INB   VSS  v = v(vdd) - v(in)
.ends

* Cell 2 is an ideal ramp of 1 V/ns from 0 V, reset while IN is low, that
* switches OUT when it passes VX: VX ns after the rising edge.
.subckt pulsegen_delay2 IN OUT VX NB PB V0 VDD VSS
Iramp  VSS   RAMP  1m
Cramp  RAMP  VSS   1p
Sreset RAMP  VSS   VSS IN  reset
Binb   INB   VSS   v = v(vdd) - v(in)
Bout   OUT   VSS   v = v(vdd) / 2 * (1 + tanh(50 * (v(ramp) - v(vx))))
.model reset sw vt=-0.9 vh=0.01 ron=1 roff=1g
.ends
