pulsegen_outstage window bench
* ----------------------------------------------------------------------------
* outstage.sp  output-stage window bench
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.8

* ----------------------------------------------------------------------------
* Window pattern
* ----------------------------------------------------------------------------

.param tstart   = 10n
.param tlobe    = 0.4n
.param tedge    = 50p
.param tback    = 20n
.param tstagger = 100p
.param tsettle  = 4n

Vsupply  VDD  0  {vdd}
Vffe     FFE  0  pwl(0 {vdd}  {tstart} {vdd}          {tstart+tedge} 0
+                    {tback} 0                        {tback+tedge} {vdd})
Vfre     FRE  0  pwl(0 0      {tstart+tlobe} 0        {tstart+tlobe+tedge} {vdd}
+                    {tback+tstagger} {vdd}           {tback+tstagger+tedge} 0)
Vsfe     SFE  0  pwl(0 {vdd}  {tstart+2*tlobe} {vdd}  {tstart+2*tlobe+tedge} 0
+                    {tback+2*tstagger} 0             {tback+2*tstagger+tedge} {vdd})

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------

xdut     FFE FRE SFE OUT VDD 0  pulsegen_outstage

* The load current is read through a zero-volt source, since device names
* change after extraction. It leaves out the divider's share, under 1 %.
Vsense   OUT    BLOCK  0
Cblock   BLOCK  LOAD   1n
Rload    LOAD   0      50
Cload    LOAD   0      1p

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.tran 2p {tback+tsettle}

* levels before the first edge
.meas tran idle_mv        find par('1000*v(out)')              at={tstart-0.1n}
.meas tran idle_error_mv  find par('1000*(v(out)-v(vdd)/2)')   at={tstart-0.1n}
.meas tran base_mv        find par('1000*v(load)')             at={tstart-0.1n}

* lobes
.meas tran top_mv         max par('1000*v(load)')    from={tstart-0.1n} to={tstart+tsettle}
.meas tran bottom_mv      min par('1000*v(load)')    from={tstart-0.1n} to={tstart+tsettle}
.meas tran pos_peak_mv    param='top_mv-base_mv'
.meas tran neg_peak_mv    param='bottom_mv-base_mv'
.meas tran amplitude_mv   param='top_mv-bottom_mv'
.meas tran pos_drive_ma   max par('1000*i(vsense)')  from={tstart-0.1n} to={tstart+tsettle}
.meas tran neg_drive_ma   min par('1000*i(vsense)')  from={tstart-0.1n} to={tstart+tsettle}

* return edges
.meas tran return_top_mv    max par('1000*v(load)')  from={tback-0.1n} to={tback+tsettle}
.meas tran return_bottom_mv min par('1000*v(load)')  from={tback-0.1n} to={tback+tsettle}
.meas tran return_peak_mv   param='max(return_top_mv-base_mv,base_mv-return_bottom_mv)'

* ngspice -b runs the .tran card by itself, so the block holds no run: a
* second run would fail every param measure.
.control
set num_threads=1
.endc

.end
