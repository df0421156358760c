Monocycle generator
===================

1 Design
--------

The generator ``pulsegen`` is written by the sizer from its sized cells and
holds five instances. The taper turns the trigger into AB, which starts the
FFE chain and delay cell 1. Cell 2 starts from the restored output of cell 1
(D1), ahead of the FRE chain, so that each lobe is one ramp crossing time and
both lobes widen together as VTUNE rises. One bias cell with the VTUNE
divider serves both delay cells, and the output stage merges FFE, FRE and SFE
into the monocycle on OUT.

The pins are listed in the following table.

====== ========= =============================================================
Pin    Direction Function
====== ========= =============================================================
TRIG   input     trigger, 0 V to VDD square wave
VTUNE  input     DC tuning voltage, VDD/3 to 2 VDD/3, high impedance
OUT    output    monocycle, idles at VDD/2
VDD    supply    1.8 V on SKY130, 1.2 V on SG13G2
VSS    ground    substrate
====== ========= =============================================================

The figures hold at VDD 1.8 V, and at 1.62 V the delay cells fail to reset at
ss and -40 C, so no monocycle forms after the first trigger.

The instances and their nets are listed in the following table.

========== ================== ==================================================
Instance   Cell               Nets
========== ================== ==================================================
xchains    pulsegen_chains    TRIG D1 D2 AB FFE FRE SFE VDD VSS
xbias      pulsegen_bias      VTUNE VX NB PB V0 VDD VSS
xdelay1    pulsegen_delay1    AB D1 VX NB PB V0 VDD VSS
xdelay2    pulsegen_delay2    D1 D2 VX NB PB V0 VDD VSS
xoutstage  pulsegen_outstage  FFE FRE SFE OUT VDD VSS
========== ================== ==================================================

The schematic and symbol are generated views under ``xschem/sky130`` and
``xschem/ihp-sg13g2``, and the netlist comes from xschem in batch mode like
every other cell. The generator is not laid out yet, so its rows are judged
on the schematic.

2 Lobe balance
--------------

Both delay cells are sized alike, so the two lobes have nearly the same
width and the net area of the pulse is set by the two driver currents. The n
driver gains more current from ss to tt than the p driver: on the extracted
output stage the p lobe rose by a factor of 1.063 from ss to tt and the n
lobe by 1.193. The sizer therefore splits the slow-corner amplitude (1.3
times the 150 mV minimum) between the lobes so that their peaks match at tt
(the kit key ``lobe_gain``), which gave a p driver of 18.4 um in 8 fingers
and an n driver of 6.0 um in 3 fingers on SKY130, in place of 17.5 um and
6.3 um when each lobe carried half the amplitude at ss. On the extracted
output stage the tt lobes moved from 103.7 mV and -120.7 mV to 107.0 mV and
-115.3 mV (Output stage, section 4).

The balance holds at tt and ss only. At ff the n lobe still leads by about
26 %, and at the bottom of the span the p lobe is the narrower one, so the
net area exceeds the 10 % stretch limit there (section 5).

3 Testbench
-----------

The monocycle bench ``benches/monocycle.sp`` (SG13G2:
``benches/monocycle_sg13g2.sp``, both on ``benches/monocycle.cir``) drives
TRIG with the reference trigger (100 ns period, 50 ns high, 5 ns edges, first
rising edge at 2 ns) and VTUNE through 10 kOhm from an ideal source. OUT
feeds a 1 nF DC block into 50 Ohm in parallel with 1 pF. These elements
belong to the bench, never to the block.

The trigger, the tuning span and its count of points are read from the
sizer's stimulus of the kit (``build/sizer/KIT/KIT.stimulus``, Sizer,
section 1), so the bench and the sizer's prediction share them. VTUNE steps
over the five points from 0.6 V to 1.2 V on SKY130 (0.4 V to 0.8 V on
SG13G2) inside one ngspice process with alterparam and reset. Each deck
sets the stride through the points and the point of the second method, so
the mismatch bench runs the same body at the two span ends alone (Mismatch,
section 1). At each point the deck writes the operating point of every node
(``op_K.dat``) and one whole trigger period of v(load), the supply current,
the VTUNE pin and its source, FFE, FRE and SFE at the gate inputs, OUT, VDD
and TRIG (``monocycle_K.dat``) into its run folder. Before the first point
it writes the stimulus that it runs (trigger period, pulse window, count of
points and stride) to ``stimulus.dat``. The time step is at most 20 ps.

The metrics script ``benches/monocycle_metrics.py`` runs after the deck as
the bench's post step and prints the figures of the architecture, section 6,
each taken as the worst over the span. It reads the period, the pulse window
and the points from ``stimulus.dat``, and each waveform by its signal in the
file's header (v(xdut.ffe) as ffe, i(vsupply) as vsupply). A missing or
garbled stimulus, or a waveform file without a signal that the script needs,
stops the script with a message naming the file. The pulse is sought in the
pulse window after the trigger's VDD/2 crossing. The operating-point
excursion is taken by the script from ``op_K.dat`` and printed with the
other figures.

As a second method the deck measures, at mid-span, the amplitude and the
duration between 10 % points with its own .meas lines over a pulse window
counted from the start of the trigger edge, the positive lobe taken to
lead, and writes them to ``measures.dat``. The script prints the difference
of its own figures from these as duration_check_pct and
amplitude_check_pct. A measure that finds no pulse in the expected order
leaves 0, which the script reports as a difference of 100 %.

4 Own rows
----------

The configuration holds the whole generator to the own rows listed in the
following table, at every VTUNE point and at tt, ss and ff.

=============== ================================================== ==================
Row             Figure                                             Limit
=============== ================================================== ==================
return_spacing  least return spacing at the NOR and NAND inputs    at least 50 ps
vtune_error     VTUNE pin against the source setting, whole period at most 10 mV
idle_error      OUT before the trigger edge, less VDD/2            within 50 mV
op_excursion    largest node distance outside 0 V to VDD at the    at most 0.1 V
                operating point
duration_check  script against the deck's measure, mid-span        at most 5 %
amplitude_check script against the deck's measure, mid-span        at most 5 %
=============== ================================================== ==================

Every configuration sets the spice option ``noopiter``, because the body of
res_xhigh_po lets ngspice settle on false operating points.

5 Results, SKY130
-----------------

The figures below come from ``signoff sim signoff/pulsegen.toml monocycle
--corner tt,ss,ff --schematic`` on the committed views. The three runs of
five points took 188 s of CPU in all, about 60 s of one core each. The worst figure of each corner over
the span is listed in the following table.

===================== ========== ========== ========== ==================
Figure                tt         ss         ff         Limit
===================== ========== ========== ========== ==================
duration, most        1.088 ns   1.422 ns   0.805 ns   at most 1.5 ns
amplitude, least      223.5 mV   209.6 mV   207.8 mV   at least 150 mV
tuning ratio          2.209      2.196      2.240      at least 1.5
supply current, most  0.449 mA   0.404 mA   0.509 mA   at most 5 mA
ringing, most         0.016 %    0.020 %    0.017 %    at most 10 %
return spacing, least 2861 ps    4130 ps    2146 ps    at least 50 ps
VTUNE error, most     5.99 mV    5.21 mV    7.06 mV    at most 10 mV
idle error, largest   0.002 mV   0.015 mV   0.000 mV   within 50 mV
op excursion          0.000 V    0.000 V    0.000 V    at most 0.1 V
correlation, least    0.850      0.848      0.858      stretch, 0.9
net area, most        16.3 %     7.3 %      47.2 %     stretch, 10 %
nonlinearity          7.28 %     7.20 %     7.30 %     stretch, 10 %
duration check        0.00 %     0.00 %     0.00 %     at most 5 %
amplitude check       0.00 %     0.00 %     0.00 %     at most 5 %
===================== ========== ========== ========== ==================

Every binding row and every own row is met on the schematic. The correlation
stays near the 0.85 that any two-lobe monocycle reaches against a
second-derivative Gaussian (architecture, section 2), and the net area misses
its stretch limit at ff and at the bottom of the span at tt (section 2). The
duration at ss with VTUNE at 1.2 V, 1.422 ns, leaves 5 % to the limit before
any wire is added by a layout.

The figures per VTUNE point are given in the following table, from the same
run (script lines beginning ``point``). The widths are the full widths at
half maximum of the positive and the negative lobe.

====== ====== ========= =========== ============= ========= ========
Corner VTUNE  Duration  Amplitude   Lobe widths   Net area  Supply
====== ====== ========= =========== ============= ========= ========
tt     0.60 V 0.493 ns  223.5 mV    153 / 160 ps  16.3 %    0.430 mA
tt     0.75 V 0.611 ns  235.0 mV    214 / 214 ps  11.0 %    0.436 mA
tt     0.90 V 0.747 ns  239.4 mV    284 / 278 ps  6.9 %     0.440 mA
tt     1.05 V 0.901 ns  240.5 mV    363 / 352 ps  5.1 %     0.444 mA
tt     1.20 V 1.088 ns  240.5 mV    457 / 445 ps  5.3 %     0.449 mA
ss     0.60 V 0.648 ns  209.6 mV    229 / 227 ps  4.0 %     0.385 mA
ss     0.75 V 0.805 ns  213.3 mV    308 / 302 ps  5.8 %     0.390 mA
ss     0.90 V 0.979 ns  213.7 mV    396 / 388 ps  6.4 %     0.395 mA
ss     1.05 V 1.181 ns  213.8 mV    498 / 487 ps  7.1 %     0.399 mA
ss     1.20 V 1.422 ns  213.8 mV    620 / 607 ps  7.3 %     0.403 mA
ff     0.60 V 0.360 ns  207.8 mV    96 / 108 ps   47.2 %    0.491 mA
ff     0.75 V 0.451 ns  241.3 mV    138 / 146 ps  38.2 %    0.496 mA
ff     0.90 V 0.550 ns  256.4 mV    188 / 189 ps  31.3 %    0.501 mA
ff     1.05 V 0.665 ns  263.1 mV    247 / 242 ps  27.4 %    0.505 mA
ff     1.20 V 0.805 ns  265.6 mV    317 / 312 ps  26.5 %    0.509 mA
====== ====== ========= =========== ============= ========= ========

At the bottom of the span at ff the lobes are about 100 ps wide, and the
amplitude falls from 241 mV to 208 mV because the drivers do not reach their
plateau in so short a window.

The supply current is checked against the static currents of the parts
measured on their own benches of the same sign-off run, at mid-span, in the
following table. The delay cells and bias come from the delay-cell bench
(Delay cell, section 5) and the output divider from its resistance at OUT
(Output stage, section 2), as VDD over twice the leg resistance.

====== ================= ============== ========= ========= ==========
Corner Delay cells, bias Output divider Sum       Measured  Difference
====== ================= ============== ========= ========= ==========
tt     354 uA            77 uA          431 uA    440 uA    2.0 %
ss     315 uA            68 uA          383 uA    395 uA    3.0 %
ff     404 uA            89 uA          493 uA    501 uA    1.6 %
====== ================= ============== ========= ========= ==========

The rest, 8 uA to 12 uA, is the switching of the chains and the output
stage at 10 MHz. The VTUNE error of the whole generator equals that of the
delay-cell bench at every point (5.99 mV at tt, 0.6 V, in both), since the
same bias cell draws the pin current. The return spacings at tt, least over the
span, are 13 % and 25 % longer than the sizer's prediction (FFE to FRE
2861 ps against 2522 ps, FRE to SFE 2940 ps against 2349 ps), on the side
of the 50 ps that the return order needs.

6 Prediction error of the sizer
-------------------------------

The sizer predicts the duration at each corner and span point from the
delay model (``tclsh sizer/sizer.tcl -target 0.7 -out build/sizer/sky130
sky130``, the lines ``duration ... at the 5 span points``). The
prediction beside the measured duration of section 5 is given in the
following table. The error is the prediction less the measurement, over the
measurement.

====== ====== ========== ========= =======
Corner VTUNE  Predicted  Measured  Error
====== ====== ========== ========= =======
tt     0.60 V 0.479 ns   0.493 ns  -2.7 %
tt     0.75 V 0.590 ns   0.611 ns  -3.5 %
tt     0.90 V 0.700 ns   0.747 ns  -6.3 %
tt     1.05 V 0.811 ns   0.901 ns  -10.0 %
tt     1.20 V 0.921 ns   1.088 ns  -15.3 %
ss     0.60 V 0.601 ns   0.648 ns  -7.2 %
ss     0.75 V 0.740 ns   0.805 ns  -8.0 %
ss     0.90 V 0.880 ns   0.979 ns  -10.1 %
ss     1.05 V 1.019 ns   1.181 ns  -13.7 %
ss     1.20 V 1.158 ns   1.422 ns  -18.6 %
ff     0.60 V 0.370 ns   0.360 ns  +2.9 %
ff     0.75 V 0.456 ns   0.451 ns  +1.2 %
ff     0.90 V 0.542 ns   0.550 ns  -1.5 %
ff     1.05 V 0.628 ns   0.665 ns  -5.5 %
ff     1.20 V 0.714 ns   0.805 ns  -11.3 %
====== ====== ========== ========= =======

The default target, 0.700 ns at mid-span at tt, was met within 6.3 %. The
prediction is close at the bottom of the span and falls short towards the
top, by 18.6 % at ss with VTUNE at 1.2 V. The delay model takes the crossing
time as linear in the tap voltage with a constant ramp current, while the
delay-cell bench measured a rise of the cell delay over the span of 302 ps at
tt (350 ps to 652 ps), 37 % more than the model's 221 ps of crossing time
(159 ps to 380 ps), and 7 % nonlinearity (Delay cell, section 5). The sizer's hold
of 1.3 ns at ss is what keeps the measured 1.422 ns under the 1.5 ns limit.
The model of the ramp at the top of the span is not corrected yet.

7 Faults
--------

Two planted faults act on the whole generator, each a patch that sign-off
applies to a copy before it runs the build named in its entry. Both were run
once on a patched copy before their entries were committed, and both are
caught under ``signoff run signoff/pulsegen.toml``. The figures of the
monocycle bench on each faulted copy (``signoff sim signoff/pulsegen.toml
monocycle --corner tt,ss,ff`` in the copy) are given in the following
table.

============ ======================== ============ ============ ============ ==================
Fault        Figure                   tt           ss           ff           Row that fails
============ ======================== ============ ============ ============ ==================
nmos_quarter amplitude, least         135.8 mV     133.1 mV     117.2 mV     amplitude
nmos_quarter positive peak, mid-span  +115.6 mV    +109.5 mV    +113.9 mV
nmos_quarter negative peak, mid-span  -31.3 mV     -26.0 mV     -35.8 mV
tail_short   amplitude, least         0.006 mV     0.008 mV     0.008 mV     amplitude
tail_short   tuning ratio             0            0            0            tuning_ratio
tail_short   return spacing           -100000 ps   -100000 ps   -100000 ps   return_spacing
tail_short   supply current, most     1.75 mA      1.44 mA      2.21 mA
============ ======================== ============ ============ ============ ==================

The quarter-width NMOS (``tests/faults/nmos_quarter.patch``) is cut in the
device-table writer after the sizer's checks, with its fingers cut from 3 to
1 because the layout generator draws no finger under 0.8 um. The build
``make kits layout`` remakes every view. The negative lobe falls to about a
quarter of its height and the positive one is left, so every corner fails,
ff included.

The tail short (``tests/faults/tail_short.patch``) ties the tail of cell 1's
pair to VSS in the schematic writer, and its build is ``make kits``. The
pair then never trips, FRE and SFE never move, and no window opens, so the
load stays flat and the return spacing reads minus one period. The pair
draws its current straight from the load resistor, which raises the supply
current. The layout half of this fault comes with the delay-cell layout.

``tests/faults.test`` applies every patch of both configurations to a copy
of the checkout and requires its build to exit 0, since a build that stops
would count as a crash and not a catch.

8 SG13G2
--------

The SG13G2 configuration ``signoff/pulsegen_sg13g2.toml`` runs the stage-delay,
delay-cell, settling, monocycle and mismatch benches on the SG13G2 schematic
at 1.2 V over the 0.4 V to 0.8 V span, and CI runs it beside the SKY130
configuration. Every locked row of this kit is a stretch row, and so are its
own rows but three. A fault can fail only a binding row, so the own rows
duration_binding, amplitude_binding and tuning_ratio_binding hold the
specification's duration, amplitude and tuning ratio on the monocycle bench
as binding rows. They stand in the pending list while the kit has no
layout. Its figures at each corner are given in the following table, from
``signoff run signoff/pulsegen_sg13g2.toml`` on the committed views.

===================== ========== ========== ========== ==================
Figure                tt         ss         ff         Limit (stretch)
===================== ========== ========== ========== ==================
duration, most        1.183 ns   1.563 ns   0.900 ns   at most 1.5 ns
amplitude, least      239.7 mV   194.9 mV   288.2 mV   at least 150 mV
tuning ratio          2.005      2.181      1.879      at least 1.5
supply current, most  0.282 mA   0.257 mA   0.323 mA   at most 5 mA
ringing, most         0.034 %    0.039 %    0.026 %    at most 10 %
return spacing, least 3707 ps    5482 ps    2663 ps    at least 50 ps
VTUNE error, most     6.12 mV    5.61 mV    7.01 mV    at most 10 mV
idle error, largest   0.001 mV   0.002 mV   0.000 mV   within 50 mV
op excursion          0.000 V    0.000 V    0.000 V    at most 0.1 V
correlation, least    0.848      0.845      0.865      at least 0.9
net area, most        11.5 %     13.8 %     21.4 %     at most 10 %
nonlinearity          13.9 %     14.1 %     13.0 %     at most 10 %
===================== ========== ========== ========== ==================

The duration at ss with VTUNE at 0.8 V, 1.563 ns, misses the 1.5 ns of the
stretch row, and so do the nonlinearity and the net area. On SG13G2 the
positive lobe is 10 % to 15 % wider than the negative one at every point
(220 ps against 196 ps at tt, 0.4 V), so the lobe widths and not the driver
currents set its net area. The sizer predicted 0.923 ns for that point
(``tclsh sizer/sizer.tcl -target 0.7 -out DIR ihp-sg13g2``), 41 % short,
and it predicts ss faster than tt at the bottom of the span on this kit. The
cause was not looked into.

Both faults of the SKY130 configuration that need no layout run on SG13G2
as well, and ``signoff run signoff/pulsegen_sg13g2.toml`` catches both on the
binding rows: tail_short gives a tuning ratio of 0 at every corner, and
nmos_quarter amplitudes from 124.5 mV (ss) to 186.2 mV over the three
corners. The Reff swap waits for the
stage-delay row to be met on this kit, and the opened OUT net for its
layout, and both stand in the pending list.

The stage-delay row misses by far more. The sizer predicts every SG13G2
chain stage with the SKY130 wire estimate (wire capacitance on every net
and a fixed wire-resistance delay), which the bare schematic does not hold,
so every stage simulates faster than predicted: delay_agreement reads
93.1 % (fre4, 22.3 ps simulated against 43.1 ps predicted), and the stages
lie 24 % to 93 % apart. The pre-layout netlists with the estimated wire
and the zero wire-resistance term that the architecture (section 10) asks
for are not written yet, and stand in ``signoff/pending``.

Under mismatch (ten samples at tt, row idle_error_mc) the idle error spans
-54.2 mV to 46.8 mV at three sigma, past the 50 mV of the stretch row on the
low side. The mismatch figures of both kits are in Mismatch.

Signoff stops its spec check with an error when no row of a configuration is
binding, as on SG13G2, where the locked limits make every row a stretch row.
Every stretch figure is still measured and printed, the error stands in
``signoff/pending`` as a tool row, and the faults, which need that check to
pass without them, cannot run on this kit for now. Run by hand on the
patched copies, the quarter-width NMOS gives 152.3 mV at tt, 124.5 mV at ss
and 186.2 mV at ff (so only ss falls under 150 mV), and the tail short
leaves under 0.03 mV and a tuning ratio of 0 at every corner.

9 Size draws
------------

A size draw changes one device of the committed SKY130 device table after
the sizer has run, and shows which rows notice. Three draws are kept as
cases under ``tests/cases/draws``, each the committed table with the one
value changed. They are listed in the following table.

===== ====================== ====================== ========= ========= =========
Draw  Cell                   Device                 Key       Committed Drawn
===== ====================== ====================== ========= ========= =========
(a)   pulsegen_inv_2p30_4p60 last FFE inverter      wp        4.6 um    2.3 um
(b)   pulsegen_bias          VTUNE divider segments divider_l 16.085 um 32.17 um
(c)   pulsegen_delay1        reset switch of cell 1 reset_l   0.15 um   0.6 um
===== ====================== ====================== ========= ========= =========

``make draws`` builds the netlists and layout of each case in a folder of
its own (``make netlists layout KIT=sky130 TABLE=tests/cases/draws/CASE.devices
BUILD=build/draws/CASE``) and runs ``signoff sim signoff/pulsegen.toml
monocycle settling --corner tt,ss,ff --schematic -D build=build/draws/CASE
--out build/draws/CASE/signoff -j 2`` on it, and the same benches on the
default build. It is run by hand and not in CI. The draws' layouts are
built but not checked, and no whole sign-off run was made on them here.
The figures that move are given in the following table from that run, the
lobe widths as positive / negative and the FFE to FRE return as the
spacing at the NOR inputs.

============================= ====== =============== =============== =============== ===============
Figure                        Corner Default         Draw (a)        Draw (b)        Draw (c)
============================= ====== =============== =============== =============== ===============
duration, 0.6 / 1.2 V (ns)    tt     0.4925 / 1.0879 0.5008 / 1.0966 0.4902 / 1.0864 0.5014 / 1.0977
                              ss     0.6476 / 1.4224 0.6557 / 1.4306 0.6456 / 1.4204 0.6595 / 1.4349
                              ff     0.3596 / 0.8054 0.3722 / 0.8146 0.3579 / 0.8041 0.3664 / 0.8128
lobe widths, 0.6 V (ps)       tt     153 / 160       160 / 160       152 / 159       164 / 157
                              ss     229 / 226       238 / 226       227 / 226       238 / 228
                              ff     96 / 108        104 / 110       95 / 107        102 / 108
lobe widths, 1.2 V (ps)       tt     457 / 445       465 / 444       455 / 445       464 / 447
                              ss     620 / 607       629 / 607       618 / 606       631 / 610
                              ff     317 / 312       328 / 310       317 / 311       326 / 311
amplitude, least (mV)         tt     223.5           224.4           223.2           224.2
                              ss     209.6           210.0           209.7           210.2
                              ff     207.8           208.9           206.8           208.7
tuning ratio                  tt     2.209           2.190           2.216           2.189
                              ss     2.196           2.182           2.200           2.176
                              ff     2.240           2.188           2.247           2.218
return spacing, least (ps)    tt     2861            2854            2864            3010
                              ss     4130            4123            4135            4395
                              ff     2146            2139            2148            2245
FFE to FRE return, 0.6 V (ps) tt     4292            4286            4302            7566
                              ss     6567            6560            6580            10447
                              ff     3066            3059            3070            5508
supply current, most (mA)     tt     0.4488          0.4489          0.4486          0.4494
                              ss     0.4035          0.4036          0.4033          0.4042
                              ff     0.5093          0.5095          0.5091          0.5099
VTUNE error, most (mV)        tt     5.99            5.99            3.00            5.99
                              ss     5.21            5.21            2.61            5.21
                              ff     7.06            7.06            3.54            7.06
net area, most (%)            tt     16.3            10.2            16.4            5.0
                              ss     7.3             8.9             7.2             9.6
                              ff     47.2            35.0            47.1            34.7
tap settling (us)             tt     3.211           3.211           6.411           3.211
                              ss     4.141           4.141           8.251           4.141
                              ff     2.416           2.416           4.821           2.416
============================= ====== =============== =============== =============== ===============

Draw (a) halves the p width of the stage that drives FFE, which takes
load off the stage before it and off its own output. On the extracted
chains at tt (``signoff sim signoff/pulsegen.toml stagedelay --corner tt -D
build=build/draws/pulsegen_inv_2p30_4p60_wp_2.3``, beside the same on the
default build) the last two FFE stages gave 39.1 ps and 29.2 ps against
43.4 ps and 33.4 ps, so FFE falls about 8.5 ps earlier. The last stage is
now 20.2 % faster than its predicted 35.0 ps, which moved delay_agreement
from 14.7 % to 20.2 %, inside its 25 %. The positive lobe widens by 7 ps to
11 ps at every corner and span end, the duration grows by 8 ps to 13 ps,
and the tuning ratio falls by up to 0.05 (ff). No row fails.

Draw (b) doubles the divider's resistance. The pin current halves, and so
does the VTUNE error, while the duration moves by 2.3 ps at most. The tap
takes twice as long to settle, and the own row tap_settling (at most 5 us)
fails at tt and ss with 6.41 us and 8.25 us. At ff it reads 4.82 us and
holds. The hand figure of Tunable delay cells and bias, section 7, with the
segments doubled gives 6.39 us, 8.25 us and 4.81 us.

Draw (c) makes cell 1's reset switch four times longer. FRE then returns
1.4 ns to 3.9 ns later on the falling trigger edge (most at the bottom of
the span), which lengthens the FFE to FRE spacing at the NOR inputs, and
the positive lobe widens by 6 ps to 11 ps. The duration grows by up to 13 ps (1.4349 ns at ss, top of
the span). The switch's channel charge grows with its length, and it
lands on the ramp when the switch opens, but this cause was not separated
by a run. No row fails, since a later return only adds to the least
spacing that return_spacing holds.

Draws (a) and (c) move the duration by up to 13 ps and the positive lobe
by up to 11 ps, and no row of the configuration fails on either. Both stand
in the pending list as misses, miss:draw:pulsegen_inv_2p30_4p60_wp_2.3 and
miss:draw:pulsegen_delay1_reset_l_0.6, and the test runner requires each
such row to name a case kept under ``tests/cases/draws``.

10 Limits of this study
-----------------------

Every figure here is on the schematic, which holds no wire. The SKY130
generator is signed off on its extraction with wire resistance once it is laid
out, and the output stage alone lost 12 % of its slow-corner amplitude to
wire resistance (Output stage, section 8). With the chains and output stage
taken from their extraction and the rest on the schematic, the lobe windows
narrow at the bottom of the span, and the amplitude fails there at tt and ff.
At ff no monocycle forms. The mismatch runs of the whole generator are given
in Mismatch.
