* ----------------------------------------------------------------------------
* monocycle.cir  sources, load and span sweep of the monocycle benches
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources, generator and load
* ----------------------------------------------------------------------------

.param vtune    = 'span_low + point * span_step'

Vsupply  VDD   0     {vdd}
Vtrig    TRIG  0     pulse(0 {vdd} {trig_start} {trig_edge} {trig_edge} {trig_high} {trig_period})

* VTUNE through the user's source resistance
Vsource  VSRC  0     {vtune}
Rsource  VSRC  VTUNE 10k

xdut     TRIG VTUNE OUT VDD 0  pulsegen

* DC block into the specified load, as an antenna port would be
Cblock   OUT   LOAD  1n
Rload    LOAD  0     50
Cload    LOAD  0     1p

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

* Each deck sets point_stride and check_point. Control variables set in
* the deck would reach this included block too late, so they and the
* stimulus come in as constant vectors.
.csparam span_points  = {span_points}
.csparam point_stride = {point_stride}
.csparam check_point  = {check_point}
.csparam trig_start   = {trig_start}
.csparam trig_period  = {trig_period}
.csparam pulse_window = {pulse_window}

* Each point writes its operating point and one whole trigger period into
* the run folder, where the metrics script reads them with the stimulus.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

wrdata stimulus.dat trig_period pulse_window span_points point_stride
let run_stop     = trig_start + trig_period
let window_start = trig_start
let window_stop  = trig_start + pulse_window

let k = 0
while k < span_points
  set index = "$&k"
  alterparam point = $&k
  reset
  op
  wrdata op_{$index}.dat all
  destroy all

  tran 5p $&run_stop 0 20p
  wrdata monocycle_{$index}.dat v(load) i(vsupply) v(vtune) v(vsrc) v(xdut.ffe) v(xdut.fre) v(xdut.sfe) v(out) v(vdd) v(trig)

  * Second method at one point. The positive lobe is taken to lead, so a
  * swapped or missing lobe leaves the duration at 0.
  if k = check_point
    let meas_point     = k
    let meas_duration  = 0
    let meas_amplitude = 0
    let t_first = 0
    let t_last  = 0
    meas tran peak_high max v(load) from=$&window_start to=$&window_stop
    meas tran peak_low  min v(load) from=$&window_start to=$&window_stop
    let level = 0.1 * max(peak_high, -peak_low)
    let level_low = -level
    meas tran t_first when v(load)=$&level rise=1 from=$&window_start to=$&window_stop
    meas tran t_last  when v(load)=$&level_low rise=last from=$&window_start to=$&window_stop
    let meas_amplitude = peak_high - peak_low
    if t_first > 0 & t_last > t_first
      let meas_duration = t_last - t_first
    end
    let checked_ns = 1e9 * meas_duration
    let checked_mv = 1e3 * meas_amplitude
    echo "meas_duration_ns = $&checked_ns"
    echo "meas_amplitude_mv = $&checked_mv"
    set measured = $curplot
    setplot const
    let meas_point     = {$measured}.meas_point
    let meas_duration  = {$measured}.meas_duration
    let meas_amplitude = {$measured}.meas_amplitude
    wrdata measures.dat meas_point meas_duration meas_amplitude
  end
  destroy all
  setplot const
  let k = k + point_stride
end
.endc
