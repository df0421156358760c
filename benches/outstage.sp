pulsegen_outstage window bench
* ----------------------------------------------------------------------------
* outstage.sp  output-stage window bench
* ----------------------------------------------------------------------------

* The deck's vdd serves runs by hand; signoff's corner value follows and wins.
.param vdd      = 1.8

* ----------------------------------------------------------------------------
* Window pattern
* ----------------------------------------------------------------------------

* Two monocycles. The edges of the first return in order, tspace apart, and
* those of the second return in reverse order, tspace apart.
.param tstart   = 10n
.param tlobe    = 0.4n
.param tedge    = 50p
.param tback    = 20n
.param tstart2  = 30n
.param tback2   = 40n
.param tspace   = 50p
.param tsettle  = 4n

Vsupply  VDD  0  {vdd}
Vffe     FFE  0  pwl(0 {vdd}
+                    {tstart} {vdd}               {tstart+tedge} 0
+                    {tback} 0                    {tback+tedge} {vdd}
+                    {tstart2} {vdd}              {tstart2+tedge} 0
+                    {tback2+2*tspace} 0          {tback2+2*tspace+tedge} {vdd})
Vfre     FRE  0  pwl(0 0
+                    {tstart+tlobe} 0             {tstart+tlobe+tedge} {vdd}
+                    {tback+tspace} {vdd}         {tback+tspace+tedge} 0
+                    {tstart2+tlobe} 0            {tstart2+tlobe+tedge} {vdd}
+                    {tback2+tspace} {vdd}        {tback2+tspace+tedge} 0)
Vsfe     SFE  0  pwl(0 {vdd}
+                    {tstart+2*tlobe} {vdd}       {tstart+2*tlobe+tedge} 0
+                    {tback+2*tspace} 0           {tback+2*tspace+tedge} {vdd}
+                    {tstart2+2*tlobe} {vdd}      {tstart2+2*tlobe+tedge} 0
+                    {tback2} 0                   {tback2+tedge} {vdd})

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

.tran 2p {tback2+tsettle}

* levels before the first edge
.meas tran idle_mv          find par('1000*v(out)')              at={tstart-0.1n}
.meas tran idle_error_mv    find par('1000*(v(out)-v(vdd)/2)')   at={tstart-0.1n}
.meas tran base_mv          find par('1000*v(load)')             at={tstart-0.1n}

* lobes of the first monocycle, in the order they come
.meas tran top_mv           max    par('1000*v(load)')  from={tstart-0.1n} to={tstart+tsettle}
.meas tran bottom_mv        min    par('1000*v(load)')  from={tstart-0.1n} to={tstart+tsettle}
.meas tran top_at           max_at par('1000*v(load)')  from={tstart-0.1n} to={tstart+tsettle}
.meas tran bottom_at        min_at par('1000*v(load)')  from={tstart-0.1n} to={tstart+tsettle}
.meas tran lobe_lead_ps     param='1e12*(bottom_at-top_at)'
.meas tran first_lobe_mv    param='top_at < bottom_at ? top_mv-base_mv : bottom_mv-base_mv'
.meas tran second_lobe_mv   param='top_at < bottom_at ? bottom_mv-base_mv : top_mv-base_mv'
.meas tran amplitude_mv     param='top_mv-bottom_mv'
.meas tran peak_mv          param='max(top_mv-base_mv, base_mv-bottom_mv)'
.meas tran pos_drive_ma     max par('1000*i(vsense)')  from={tstart-0.1n} to={tstart+tsettle}
.meas tran neg_drive_ma     min par('1000*i(vsense)')  from={tstart-0.1n} to={tstart+tsettle}

* edges returning in order
.meas tran ordered_base_mv  find par('1000*v(load)')  at={tback-0.1n}
.meas tran ordered_top_mv   max  par('1000*v(load)')  from={tback-0.1n} to={tback+tsettle}
.meas tran ordered_low_mv   min  par('1000*v(load)')  from={tback-0.1n} to={tback+tsettle}
.meas tran return_ordered_mv  param='max(ordered_top_mv-ordered_base_mv, ordered_base_mv-ordered_low_mv)'
.meas tran return_ordered_pct param='100*return_ordered_mv/peak_mv'

* edges returning in reverse order
.meas tran reversed_base_mv find par('1000*v(load)')  at={tback2-0.1n}
.meas tran reversed_top_mv  max  par('1000*v(load)')  from={tback2-0.1n} to={tback2+tsettle}
.meas tran reversed_low_mv  min  par('1000*v(load)')  from={tback2-0.1n} to={tback2+tsettle}
.meas tran return_reversed_mv  param='max(reversed_top_mv-reversed_base_mv, reversed_base_mv-reversed_low_mv)'
.meas tran return_reversed_pct param='100*return_reversed_mv/peak_mv'

* ngspice -b runs the .tran card by itself, so the block holds no run: a
* second run would fail every param measure.
.control
set num_threads=1
.endc

.end
