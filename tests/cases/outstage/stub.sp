* ----------------------------------------------------------------------------
* stub.sp  ideal stand-in for the output stage
* ----------------------------------------------------------------------------

* The windows follow the output stage's gate logic with no delay. A stub_sense
* of -1 exchanges the lobes, and stub_offset (V) moves the idle level.
.subckt pulsegen_outstage FFE FRE SFE OUT VDD VSS
Bpos    POS  VSS  v = (1 - 0.5*(1 + tanh((v(FFE,VSS) - v(VDD,VSS)/2)/0.03)))
+                   * (1 - 0.5*(1 + tanh((v(FRE,VSS) - v(VDD,VSS)/2)/0.03)))
Bneg    NEG  VSS  v = 0.5*(1 + tanh((v(FRE,VSS) - v(VDD,VSS)/2)/0.03))
+                   * 0.5*(1 + tanh((v(SFE,VSS) - v(VDD,VSS)/2)/0.03))
Bdrive  VSS  OUT  i = {stub_sense} * 2m * (v(POS,VSS) - v(NEG,VSS))
Bmid    MID  VSS  v = v(VDD,VSS)/2 + {stub_offset}
Rmid    OUT  MID  5k
.ends
