* ----------------------------------------------------------------------------
* delaycell.cir  cells, sources and span sweep of the delay-cell benches
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources, cells and loads
* ----------------------------------------------------------------------------

.param vtune    = 'span_low + point * span_step'

* Each cell and the bias draw through a sense source of their own.
Vsupply  VDD   0     {vdd}
Vbias    VDD   VDDB  0
Vcell1   VDD   VDD1  0
Vcell2   VDD   VDD2  0

* VTUNE through the user's source resistance, and the reference trigger
* with sharp edges.
Vsource  VSRC  0     {vtune}
Rsource  VSRC  VTUNE 10k
Vin      IN    0     pulse(0 {vdd} {sharp_start} {sharp_edge} {sharp_edge} {trig_high} {trig_period})

xbias    VTUNE VX NB PB V0 VDDB 0  pulsegen_bias
xcell1   IN OUT1 VX NB PB V0 VDD1 0  pulsegen_delay1
xcell2   IN OUT2 VX NB PB V0 VDD2 0  pulsegen_delay2
Cout1    OUT1  0  {out1_ff}
Cout2    OUT2  0  {out2_ff}

* The sizer's figures of the corner that runs, picked by temperature.
* Signoff hands a deck the parameters and the temperature of its corner but
* not the corner's name, and every corner runs at a temperature of its own.
Bfixed1  SIZER_F1 0  v='temper > 50 ? fixed1_ss : (temper < -10 ? fixed1_ff : fixed1_tt)'
Bfixed2  SIZER_F2 0  v='temper > 50 ? fixed2_ss : (temper < -10 ? fixed2_ff : fixed2_tt)'
Bdelay1  SIZER_D1 0  v='temper > 50 ? delay1_ss : (temper < -10 ? delay1_ff : delay1_tt)'
Bpedest  SIZER_V0 0  v='temper > 50 ? pedestal_ss : (temper < -10 ? pedestal_ff : pedestal_tt)'
Bcross1  SIZER_C1 0  v='temper > 50 ? crossing1_ss : (temper < -10 ? crossing1_ff : crossing1_tt)'

* ----------------------------------------------------------------------------
* Sweep and figures
* ----------------------------------------------------------------------------

* A run stops at 75 ns, 15 ns after the falling edge, when both cells have
* returned.
.csparam span_points = {span_points}
.csparam trig_high   = {trig_high}

.control
set num_threads=1

let top     = span_points - 1
let middle  = top / 2
let delays1 = vector(span_points)
let delays2 = vector(span_points)
let dead1   = 0
let dead2   = 0
let pedestal_s  = 0
let crossing1_s = 0

let k = 0
while k < span_points
  alterparam point = $&k
  reset
  tran 5p 75n

  meas tran supply_v  find v(vdd)  at=1n
  meas tran setting_v find v(vsrc) at=1n
  let half = supply_v / 2

  * A cell that never switches keeps the trigger's high time.
  let d1 = trig_high
  let d2 = trig_high
  let r1 = trig_high
  let r2 = trig_high
  meas tran d1 trig v(in) val=$&half rise=1 targ v(out1) val=$&half rise=1
  meas tran d2 trig v(in) val=$&half rise=1 targ v(out2) val=$&half rise=1
  meas tran r1 trig v(in) val=$&half fall=1 targ v(out1) val=$&half fall=1
  meas tran r2 trig v(in) val=$&half fall=1 targ v(out2) val=$&half fall=1
  if d1 >= trig_high
    let dead1 = 1
  end
  if d2 >= trig_high
    let dead2 = 1
  end
  let delays1[$&k] = d1
  let delays2[$&k] = d2

  * Pedestal and cell 1's ramp crossing at mid-span. The crossing runs from
  * the fall of the switch gate until the ramp passes the tap, as the
  * sizer's crossing does, and a ramp that never gets there keeps the
  * trigger's high time, as a dead cell does.
  if k = middle
    meas tran pedestal_v find v(v0) at=1n
    let ramp_gap = v(xcell1.ramp) - v(vx)
    let ramp1 = trig_high
    meas tran ramp1 trig v(xcell1.inb) val=$&half fall=1 targ ramp_gap val=0 rise=1
    let pedestal_s  = pedestal_v
    let crossing1_s = ramp1
  end

  * pin error over the whole run, kickback included
  meas tran pin_high max v(vtune) from=1n to=75n
  meas tran pin_low  min v(vtune) from=1n to=75n
  let vtune_error_mv = 1000 * max(abs(pin_high - setting_v), abs(pin_low - setting_v))

  * mean supply current of each cell and of the bias
  meas tran cell1_a avg i(vcell1) from=1n to=75n
  meas tran cell2_a avg i(vcell2) from=1n to=75n
  meas tran bias_a  avg i(vbias)  from=1n to=75n

  let delay1_ps  = 1e12 * d1
  let delay2_ps  = 1e12 * d2
  let return1_ps = 1e12 * r1
  let return2_ps = 1e12 * r2
  let cell1_ua   = 1e6 * abs(cell1_a)
  let cell2_ua   = 1e6 * abs(cell2_a)
  let bias_ua    = 1e6 * abs(bias_a)
  echo "vtune_v = $&setting_v"
  echo "delay1_ps = $&delay1_ps"
  echo "delay2_ps = $&delay2_ps"
  echo "return1_ps = $&return1_ps"
  echo "return2_ps = $&return2_ps"
  echo "vtune_error_mv = $&vtune_error_mv"
  echo "cell1_ua = $&cell1_ua"
  echo "cell2_ua = $&cell2_ua"
  echo "bias_ua = $&bias_ua"
  let k = k + 1
end

* the sizer's fixed parts, mid-span delay, pedestal and crossing here
meas tran fixed1_s find v(sizer_f1) at=1n
meas tran fixed2_s find v(sizer_f2) at=1n
meas tran predicted_s find v(sizer_d1) at=1n
meas tran pedestal_sizer find v(sizer_v0) at=1n
meas tran crossing1_sizer find v(sizer_c1) at=1n
let fixed_one = fixed1_s * 1e-12
let fixed_two = fixed2_s * 1e-12
let predicted = predicted_s * 1e-12

* Crossing part between the span ends: the delay less the predicted fixed
* part. A cell that missed a point, or that crosses no later at the top,
* gets a ratio of 0.
let low1  = delays1[0] - fixed_one
let low2  = delays2[0] - fixed_two
let crossing_ratio1 = 0
let crossing_ratio2 = 0
if dead1 = 0 & low1 > 0
  let crossing_ratio1 = (delays1[$&top] - fixed_one) / low1
end
if dead2 = 0 & low2 > 0
  let crossing_ratio2 = (delays2[$&top] - fixed_two) / low2
end
let delay_ratio1 = 0
let delay_ratio2 = 0
if dead1 = 0
  let delay_ratio1 = delays1[$&top] / delays1[0]
end
if dead2 = 0
  let delay_ratio2 = delays2[$&top] / delays2[0]
end

* largest distance of a delay from the line through the span ends
let line1 = delays1[0] + (delays1[$&top] - delays1[0]) * vector(span_points) / top
let line2 = delays2[0] + (delays2[$&top] - delays2[0]) * vector(span_points) / top
let nonlinearity1_pct = 100 * vecmax(abs(delays1 - line1)) / max(abs(delays1[$&top] - delays1[0]), 1e-15)
let nonlinearity2_pct = 100 * vecmax(abs(delays2 - line2)) / max(abs(delays2[$&top] - delays2[0]), 1e-15)

* cell 1 at mid-span against the sizer
let prediction_error_pct = 100 * abs(delays1[$&middle] - predicted) / predicted
let fixed1_ps = fixed1_s
let predicted_ps = predicted_s
echo "crossing_ratio1 = $&crossing_ratio1"
echo "crossing_ratio2 = $&crossing_ratio2"
echo "delay_ratio1 = $&delay_ratio1"
echo "delay_ratio2 = $&delay_ratio2"
echo "nonlinearity1_pct = $&nonlinearity1_pct"
echo "nonlinearity2_pct = $&nonlinearity2_pct"
echo "fixed1_ps = $&fixed1_ps"
echo "predicted_ps = $&predicted_ps"
echo "prediction_error_pct = $&prediction_error_pct"

* pedestal and cell 1's ramp crossing at mid-span against the sizer, each
* error the simulated figure less the predicted one
let pedestal_error_mv   = 1000 * (pedestal_s - pedestal_sizer)
let crossing1_ps        = 1e12 * crossing1_s
let crossing1_error_pct = 100 * (crossing1_ps - crossing1_sizer) / crossing1_sizer
echo "pedestal_v = $&pedestal_s"
echo "pedestal_sizer_v = $&pedestal_sizer"
echo "pedestal_error_mv = $&pedestal_error_mv"
echo "crossing1_ps = $&crossing1_ps"
echo "crossing1_sizer_ps = $&crossing1_sizer"
echo "crossing1_error_pct = $&crossing1_error_pct"
.endc
