* ----------------------------------------------------------------------------
* settling.cir  VTUNE step and tap settling of the bias cell
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources and cell
* ----------------------------------------------------------------------------

.param vtune_low  = 'span_low'
.param vtune_high = 'span_high'
.param step_at    = 1u
.param step_edge  = 1n

Vsupply  VDD    0      {vdd}
Vsource  VSRC   0      pwl(0 {vtune_low} {step_at} {vtune_low} {step_at + step_edge} {vtune_high})
Rsource  VSRC   VTUNE  10k

xbias    VTUNE VX NB PB V0 VDD 0  pulsegen_bias

* The step time, read back in the control block.
Vmark    STEP_AT 0  {step_at}

* ----------------------------------------------------------------------------
* Step and figures
* ----------------------------------------------------------------------------

* The run ends 16 us after the step, the 5 us limit plus ten time constants
* of a tap that settles just at that limit, so the last point is the final
* value of any tap that meets the row.
.control
set num_threads=1

tran 5n 17u 0 5n

let last      = length(time) - 1
let step_time = v(step_at)[0]
let run_us    = 1e6 * (time[last] - step_time)
let tap_low   = v(vx)[0]
let tap_high  = v(vx)[last]
let tap_step  = tap_high - tap_low
let band      = 0.01 * abs(tap_step)

* The tap has settled at the first point after the last one outside the
* band, which reads late by at most the 5 ns step. A tap that is still
* outside at the point before the end, or that moves by less than 1 % of
* the VTUNE step, never settled and keeps the whole run.
let outside   = abs(v(vx) - tap_high) gt band
let last_out  = vecmax(outside * time)
let settled   = vecmin(time + (time le last_out))
let tap_settle_us = 1e6 * (settled - step_time)
if last_out >= time[last - 1]
  let tap_settle_us = run_us
end
if abs(tap_step) < 0.01 * abs(v(vsrc)[last] - v(vsrc)[0])
  let tap_settle_us = run_us
end

let tap_step_mv = 1000 * tap_step
echo "tap_low_v = $&tap_low"
echo "tap_high_v = $&tap_high"
echo "tap_step_mv = $&tap_step_mv"
echo "run_us = $&run_us"
echo "tap_settle_us = $&tap_settle_us"
.endc
