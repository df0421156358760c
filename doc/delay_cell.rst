Tunable delay cells and bias
============================

1 Design
--------

Each of the two delay cells turns a rising input edge into a rising output
edge one ramp crossing time later. An input inverter releases the ramp node
from the pedestal V0 and connects it to a mirrored current source through a
low-Vt PMOS switch, which sits on the drain side of the source so that it
does not kick the mirror's gate. The ramp charges a MIM capacitor from V0
until it passes the shifted tuning level VX, where a low-Vt NMOS pair steers
its tail current into a res_high_po load on the ramp-side drain. The drain
falls, and a low-Vt PMOS restore device pulls the output up against a
mirrored sink. On the falling input edge the reset switch (a low-Vt NMOS)
pulls the ramp back to V0 and the sink returns the output.

One bias cell serves both delay cells. A res_xhigh_po resistor from VDD into
a diode-connected nfet sets the reference current, an nfet copy feeds a
low-Vt PMOS diode, and every tail, sink and ramp source mirrors one of the
two diodes at its length. A PMOS copy feeds a diode-connected nfet whose
gate-source voltage is the pedestal. The VTUNE divider, 17 equal segments of
res_xhigh_po (6 from VTUNE to the tap and 11 from the tap to VDD), shifts
the span up by 0.35 of its distance to VDD, and a MIM capacitor holds the
tap against the pairs' kickback. The divider is drawn once, in the bias
cell, so the pin carries one divider's current.

The cells' pins are listed in the following table.

======== ========= =====================================================
Pin      Direction Function
======== ========= =====================================================
IN       input     start edge (AB for cell 1, cell 1's output for cell 2)
OUT      output    restored output edge
VX       inout     divider tap, the pairs' crossing level
NB       inout     nfet mirror gate (tails and sinks)
PB       inout     low-Vt PMOS mirror gate (ramp sources)
V0       inout     pedestal
VDD, VSS supply    supply and ground
======== ========= =====================================================

The bias cell has the pins VTUNE (input), VX, NB, PB and V0 (inout), VDD and
VSS.

2 Cell model
------------

The delay of a cell from its input edge to its restored output is

    t(V) = C_ramp (V_x(V) - V_0) / I_ramp + t_fixed

C_ramp is the MIM, taken from its side with the kit's capacitance per area
and edge growth at the corner, plus a share of the pair device's gate (the
kit key ramp_gate_share, 0.74 in both kit files) and the drains of both
switches. V_x is the tap for a source setting V behind the user's 10 kOhm,
V_0 the pedestal diode's gate-source voltage from the pair table at its
current density, and I_ramp the reference current times the mirror ratio. The reference current solves (VDD - Vgs)/R for the diode at
each corner, with the resistor's sheet corner from the kit file.

The fixed part is the input inverter from the per-edge model of the chains,
plus ln 2 times the load resistor and the drain node (the pair's drain and
the restore device's gate), plus the restore device driving the output.
The restore device takes the table's Reff of the kit's pfet scaled by its
length, since the tables hold no low-Vt figures. Its output transition is
passed on to the chain that the cell drives.

The return on the falling edge is the reset switch pulling the ramp from
VDD to the tap with its saturation current at a gate drive of VDD - V0, the
pair's drain recovering through the load, and the sink pulling the output
to VDD/2. The predicted return spacing adds the chains' return edges.

No kept run backs the share of 0.74. ``make ramp-share`` measures it again
as follows. The committed device table is copied with the ramp capacitor of
both cells at a side of 3, 4.3, 6 and 8 um and drawn unsized into
``build/rampshare/KIT/SIDE``. The ramp-share bench (``benches/rampshare.sp``,
SG13G2 ``benches/rampshare_sg13g2.sp``) runs the bias and both cells at tt
with VTUNE at mid-span, through ``signoff sim signoff/pulsegen.toml
rampshare --corner tt --schematic -D build=build/rampshare/sky130/SIDE``, so
that the models, the corner and the kit's ngspice behaviour are those of
every other bench. It prints the time per volt of cell 1's ramp between a
quarter and three quarters of the way from the pedestal to the tap, and the
ramp source's drain below VDD at both levels. It also prints the crossing
per volt, the time from the fall of the switch gate to the ramp reaching
the tap, over the span from the pedestal to the tap, which is the interval
that the sizer's crossing time covers. If the ramp node were a fixed
capacitance charged by a fixed current, the time per volt would be
(C_mim + P)/I, a straight line against the MIM's capacitance at tt whose
intercept over its slope is P, the node's capacitance outside the MIM.
``benches/ramp_share.tcl`` fits that line and gives the share as P less the
switch drains, over the pair gate, both taken from the characterisation
tables as the sizer takes them. The target fits both figures, the slope
and the crossing.

The figures of ``make ramp-share`` are given in the following table.

=============================== ================ ================
Figure                          SKY130           SG13G2
=============================== ================ ================
time per volt, side 3 um        212.17 ps/V      116.75 ps/V
time per volt, side 4.3 um      337.93 ps/V      176.74 ps/V
time per volt, side 6 um        626.94 ps/V      308.96 ps/V
time per volt, side 8 um        1111.98 ps/V     577.20 ps/V
worst miss of the line          9.0 %            13.0 %
current from the slope          124.3 uA         179.3 uA
sized ramp current              120 uA           80 uA
P, outside the MIM              4.14 fF          4.27 fF
switch and reset drains         1.21 fF          1.86 fF
pair gate                       26.59 fF         37.83 fF
share, measured                 0.110            0.064
crossing per volt, side 3 um    272.85 ps/V      172.09 ps/V
crossing per volt, side 4.3 um  415.02 ps/V      240.00 ps/V
crossing per volt, side 6 um    688.77 ps/V      386.44 ps/V
crossing per volt, side 8 um    1122.07 ps/V     665.79 ps/V
worst miss of the line          1.2 %            7.6 %
current from the slope          132.7 uA         167.4 uA
P, outside the MIM              15.92 fF         12.66 fF
share from the crossing         0.553            0.285
share, kit file                 0.74             0.74
ramp source drain below VDD     0.066 V to       0.043 V to
                                0.256 V          0.184 V
=============================== ================ ================

Neither measured share replaces 0.74, because the ramp is not the line that
the fit assumes. The points miss the line by up to 9 % and 13 %, and on
SG13G2 the slope stands for more than twice the sized current. The ramp
source has only 0.04 V to 0.26 V across it while the ramp crosses the two
levels, because the ramp switch in series drops the rest of the room above
the ramp. Its current is therefore not fixed, and the fit cannot tell P
apart from it. The sizer's headroom check of the ramp source (section 3)
leaves the switch's drop out.

The crossing integrates the whole ramp, and on SKY130 its line meets the
four sides within 1.2 %. It gives a share of 0.553, and a ramp current of
132.7 uA against the sized 120 uA, so that the kit's 0.74 stands partly for
that current's error and for the fixed part's. The kit files keep 0.74. A
copy of the SKY130 kit file with the share set to 0.553 (``tclsh
sizer/sizer.tcl -kits DIR -out DIR sky130``) widens the ramp capacitor from
4.735 um to 4.98 um, which lengthens every lobe, while the mid-span duration
at tt already runs 6.7 % above its target on the bench (Monocycle generator,
section 6). The share waits for a model of the ramp current, and stands in
the pending list (section 9).

3 Sizing
--------

The sizer (``sizer/delaycell.tcl``) sizes the bias and both cells from the
kit file's currents and devices in this order.

1. The reference resistor for the reference current at tt, and the divider
   with the tap fraction nearest the kit's in the fewest segments, long
   enough that the pin draws at most 0.7 uA at the corner of lowest
   resistance.
2. The pedestal diode's width, so that the pedestal sits below the tap at
   the bottom of the span by the span at the tap over the crossing ratio
   less one (a ramp crossing ratio of 2.4).
3. Tail, sink and ramp source as copies of the diodes, in whole fingers
   where the ratio gives them, the pair for its current density, and the
   load for a drop of 1.5 V at the tail current.
4. The chains are matched to the cells' fixed parts (Sizer, section 3.2),
   and the MIM side is then chosen so that the mid-span lobe at tt gives
   the target duration.

Before it writes anything the sizer checks, at tt, ss and ff, the tail's
headroom at the bottom of the span (the tap less the pair's gate-source
voltage, less the tail's overdrive from the pair table) and the ramp
source's headroom at the top, each against 0.1 V, and the pedestal against
0.1 V below the bottom tap. It then predicts both lobes and the duration at
both span ends and every corner, and refuses a ratio under 1.7 of either
lobe or of the duration, or a duration over 1.3 ns at ss at the top of the
span. A refusal names every limit that failed, worst first, with the
window's computed limits, and leaves no file.

The reference current at each corner, and the pair's source node under the
body effect, are solved by fixed-point iteration. The reference current is
taken when a step changes it by less than one part in 10^9, and the source
node when a step moves it by less than 1 uV. If either has not settled
after 30 or 20 steps respectively, the sizer stops with a message that
names the corner, the count and the last change.

The sizer's prediction for the default target is given in the following
table, from ``tclsh sizer/sizer.tcl -out build/sizer/sky130 sky130``
(SKY130, window 0.440 ns to 0.776 ns).

====== ========= ========= ============ ============ =========== ===========
Corner Reference Pedestal  Fixed part   Crossing     Duration    Return
                           cell 1, 2    0.6 / 1.2 V  0.6 / 1.2 V spacing
====== ========= ========= ============ ============ =========== ===========
tt     20.0 uA   0.749 V   220, 224 ps  160 / 381 ps 0.479 /     2369 ps
                                                     0.921 ns
ss     17.6 uA   0.737 V   267, 269 ps  210 / 489 ps 0.600 /     2829 ps
                                                     1.159 ns
ff     23.1 uA   0.771 V   187, 191 ps  114 / 287 ps 0.370 /     2000 ps
                                                     0.714 ns
====== ========= ========= ============ ============ =========== ===========

The same run prints the least headroom over the corners: 0.159 V for the
tail (ss), 0.193 V for the ramp source (ff, with tt 0.2 mV above it) and
0.257 V for the pedestal (ff). The pin draws at most
0.70 uA (ff, 0.6 V), 7.0 mV through 10 kOhm, which the device table states
in its notes.

4 Sized cells
-------------

The sized devices at the default target are listed in the following table,
from the committed ``sizer/sky130.devices`` and ``sizer/ihp-sg13g2.devices``.
Widths are totals in um with the finger count in parentheses.

===================== ================================ ================================
Device                SKY130                           SG13G2
===================== ================================ ================================
reference resistor    res_xhigh_po, 7.155 um           rhigh, 13.56 um
reference diode       nfet 6 (2) / 1                   lv_nmos 12 (3) / 1
source diode          pfet_01v8_lvt 8 (2) / 1          lv_pmos 12 (3) / 1
pedestal diode        nfet 4.15 (2) / 0.5              lv_nmos 2.755 / 1
VTUNE divider         17 x 16.085 um, tap 6/17         10 x 40.33 um, tap 3/10
tap capacitor         MIM 27.235 um square             cmim 31.575 um square
input inverter        0.42 / 0.84, l 0.15              0.5 / 1.0, l 0.13
ramp source           pfet_01v8_lvt 48 (12) / 1        lv_pmos 48 (12) / 1
ramp switch           pfet_01v8_lvt 2 / 0.35           lv_pmos 2 / 0.13
reset switch          nfet_01v8_lvt 0.42 / 0.15        lv_nmos 0.5 / 0.13
ramp capacitor        MIM 4.74 um square               cmim 4.615 um square
pair, each side       nfet_01v8_lvt 8 (2) / 0.5        lv_nmos 7.5 (2) / 0.5
tail                  nfet 42 (14) / 1                 lv_nmos 36 (9) / 1
load                  res_high_po, 9.8 um              rhigh, 5.05 um
restore device        pfet_01v8_lvt 3 / 0.35           lv_pmos 3 / 0.13
restore sink          nfet 2.625 / 1                   lv_nmos 3.6 / 1
===================== ================================ ================================

Both cells are sized alike, so both lobes cross together.

5 Bench
-------

``benches/delaycell.sp`` runs the bias and both cells on the schematic. One
sharp edge of 20 ps starts both cells, each drives a capacitor equal to the
load it has in the generator, and VTUNE is driven through 10 kOhm. The
edge, its start and the span points are read from the sizer's stimulus of
the kit (Sizer, section 1). The five span points are stepped inside one
ngspice run (alterparam and reset), one trigger period each. A cell that
never switches at a point keeps a delay of half the trigger period and gets
a crossing ratio of 0, so that a dead cell is a failing figure and not a
void run. The crossing ratio is the delay at the top of the span less the
sizer's fixed part at that corner, over the same at the bottom. At mid-span
the bench also prints the pedestal V0 and the ramp crossing time of cell 1
(section 6).

The delays of cell 1 are listed in the following table, from ``signoff run
signoff/pulsegen.toml`` (bench delaycell, schematic). Cell 2 was within 6 ps
of cell 1 at every point.

====== ====== ====== ====== ====== ====== ======== =========== =============
Corner 0.6 V  0.75 V 0.9 V  1.05 V 1.2 V  Crossing Whole       Nonlinearity
                                          ratio    delay ratio of span
====== ====== ====== ====== ====== ====== ======== =========== =============
tt     350 ps 412 ps 480 ps 558 ps 652 ps 2.87     1.86        6.9 %
ss     449 ps 528 ps 616 ps 716 ps 835 ps 2.69     1.86        6.8 %
ff     265 ps 313 ps 365 ps 424 ps 495 ps 3.27     1.87        6.8 %
====== ====== ====== ====== ====== ====== ======== =========== =============

The other figures of the same run are given in the following table.

====== ============ =========== =========== =========== ==============
Corner Pin error,   Cell 1      Cell 2      Bias        Cell 1 return
       most         supply      supply      supply
====== ============ =========== =========== =========== ==============
tt     6.0 mV       143-148 uA  143-148 uA  62 uA       3.76-5.59 ns
ss     5.2 mV       127-132 uA  127-132 uA  55 uA       5.37-8.41 ns
ff     7.1 mV       163-169 uA  163-169 uA  72 uA       2.82-3.99 ns
====== ============ =========== =========== =========== ==============

The pin error is largest at the bottom of the span, where the divider
carries the most current. Both cells and the bias draw 354 uA at tt, 315 uA
at ss and 404 uA at ff, at mid-span. The returns run from 2.8 ns to 8.4 ns,
far slower than the chains' 0.4 ns to 0.6 ns, since the sink is 8.75 uA.

The own rows delaycell1_ratio and delaycell2_ratio (at least 1.7) and
delaycell_vtune_error (at most 10 mV) were met on the schematic. They stand
in the pending list until the cells are laid out.

6 Prediction against simulation
-------------------------------

The delay of cell 1 at mid-span is compared with the sizer's prediction for
the bench's edge and load at each corner (row delaycell_prediction, at most
25 %), in the following table from the same run.

====== ========== ========== =====
Corner Predicted  Simulated  Error
====== ========== ========== =====
tt     458.4 ps   480.1 ps   4.7 %
ss     568.4 ps   615.6 ps   8.3 %
ff     364.4 ps   364.5 ps   0.03 %
====== ========== ========== =====

Without the pedestal the predicted crossing at mid-span at tt would grow
from 270 ps to about 700 ps, and a factor of 2 in the ramp current or the
capacitor moves the delay by more than 50 %, so either shows in this row.

The bench prints the pedestal (V0 at the bias port) and the ramp crossing
of cell 1 at mid-span beside the sizer's figures, which the sizer writes
into ``delaycell.inc`` for every corner. The simulated crossing runs from
the VDD/2 fall of the switch gate (xcell1.inb) until the ramp node
(xcell1.ramp) passes VX, the interval that the sizer's crossing covers,
since the input inverter is counted in the fixed part. Each error is the
simulated figure less the predicted one. The figures are given in the
following table, from ``signoff sim signoff/pulsegen.toml delaycell
--corner tt,ss,ff --schematic``.

====== ========= ========= ======== ========= ========= ========
Corner Pedestal  Pedestal  Error    Crossing  Crossing  Error
       predicted simulated          predicted simulated
====== ========= ========= ======== ========= ========= ========
tt     0.749 V   0.763 V   +13.7 mV 269.7 ps  218.7 ps  -18.9 %
ss     0.737 V   0.749 V   +12.5 mV 348.9 ps  297.3 ps  -14.8 %
ff     0.771 V   0.784 V   +13.2 mV 200.2 ps  155.1 ps  -22.6 %
====== ========= ========= ======== ========= ========= ========

The pedestal sits 12 mV to 14 mV above its prediction at every corner, and
the ramp reaches the tap 15 % to 23 % sooner than predicted, while the whole
delay at mid-span is predicted within 8.3 %, so the fixed part is predicted
short by about as much as the crossing is predicted long. The ramp-share
runs of section 2 point at the ramp current, 132.7 uA from the crossing's
slope against the sized 120 uA, and at a share of the pair gate below the
kit's 0.74. The model corrects neither yet.

The returns on the bench at tt were 51 % to 72 % slower than the sizer's
return figure (2.50 ns and 3.24 ns at the span ends), so its predicted
return spacings are short by as much. The error lies on the side of the
50 ps that the return order needs.

7 Tap settling
--------------

The tap follows a change of VTUNE with one time constant, the tap
capacitor times the resistance seen from the tap. That resistance is the
bottom segments in series with the user's 10 kOhm, in parallel with the top
segments. The tap comes within 1 % of its step after ln 100 (4.6) time
constants, and the own row tap_settling holds that time to at most 5 us at
every corner.

The settling bench (``benches/settling.sp``, SG13G2:
``benches/settling_sg13g2.sp``, both on ``benches/settling.cir``) runs the
bias cell alone on its schematic. VTUNE is driven through 10 kOhm and
stepped in 1 ns from the bottom to the top of the span 1 us into the run,
and the run goes on for 16 us after the step. That is the limit plus ten
time constants of a tap that settles just at it, so the last point gives
the final value. The figure tap_settle_us runs from the step to the first
time point after the last one at which the tap lies more than 1 % of its
step from that final value, and it reads late by at most the 5 ns time
step. A tap that is still outside the band one point before the end, or
that moves by less than 1 % of the VTUNE step, gets the whole 16 us, so that
a tap that never settles gives a failing figure and not a void run.

The hand figure takes the resistance of each 16.085 um segment from the
kit file's res_xhigh_po figure (7376 Ohm per um at tt, scaled by 1.15 at ss
and 0.85 at ff) and the MIM from its capacitance per area and edge growth
at each corner. The source's 10 kOhm is not scaled. The hand figure and the
simulated one are given in the following table, the simulated one from
``signoff sim signoff/pulsegen.toml settling --corner tt,ss,ff
--schematic``.

====== ========== ========== ========= ======== ========= =========
Corner Segment    Thevenin   Tap       Time     Hand,     Simulated
                  resistance capacitor constant x ln 100
====== ========== ========== ========= ======== ========= =========
tt     118.6 kOhm 464.8 kOhm 1.500 pF  0.697 us 3.210 us  3.211 us
ss     136.4 kOhm 533.9 kOhm 1.684 pF  0.899 us 4.140 us  4.141 us
ff     100.9 kOhm 395.7 kOhm 1.326 pF  0.525 us 2.416 us  2.416 us
====== ========== ========== ========= ======== ========= =========

The two agree within 0.1 %. Either leg alone would give 5.0 us (the bottom
with the source) or 9.0 us (the top) at tt, so a leg left out, or a factor
of 2 in a resistor or the capacitor, shows in the comparison. The least
margin is at ss, 0.86 us. Note that the pin error and the settling time
trade against each other, since a longer divider draws less current from
the pin and charges the tap more slowly (Monocycle generator, section 9).

On SG13G2 the same bench gave the figures in the following table, from
``signoff sim signoff/pulsegen_sg13g2.toml settling --corner tt,ss,ff
--schematic``, against the hand figure from the kit file's rhigh figure
(3238 Ohm per um plus 321 Ohm of ends, scaled by 1.092 at ss and 0.873 at
ff), three segments of 40.33 um below the tap and seven above, and the
31.575 um cmim. The row is a stretch row on this kit.

====== ========== ========= =========
Corner Thevenin   Hand,     Simulated
       resistance x ln 100
====== ========== ========= =========
tt     279.8 kOhm 1.933 us  1.956 us
ss     305.1 kOhm 2.318 us  2.341 us
ff     244.9 kOhm 1.523 us  1.541 us
====== ========== ========= =========

The simulation runs about 1 % longer than the hand figure at every
corner, and the cause was not looked into.

8 SG13G2
--------

The SG13G2 cells run on their schematic at 1.2 V with the span 0.4 V to
0.8 V. The pair and mirrors run at 4 uA/um or less because the whole span
lies within 0.8 V of ground, and the pedestal diode is 1 um long. About half
of the ramp node is the pair's gate here (the MIM is 32.6 fF of 62.5 fF).

``signoff sim signoff/pulsegen_sg13g2.toml delaycell --corner tt
--schematic`` gave the figures in the following table. The whole
generator's SG13G2 figures are given in Monocycle generator, section 8.

================================= ==================
Figure                            tt
================================= ==================
delay, 0.4 V to 0.8 V             330 ps to 615 ps
crossing ratio, cell 1 and 2      2.66, 2.61
whole delay ratio                 1.86
nonlinearity of span              13.0 %
pin error, most                   6.1 mV
supply, each cell                 66-72 uA
supply, bias                      67 uA
prediction error at mid-span      3.0 %
pedestal, sizer / bench           0.444 V / 0.472 V
mid-span crossing, sizer / bench  265.1 ps / 81.6 ps
================================= ==================

The same command gave every figure of the table again with the bench of
section 6, which prints the last two rows. The SG13G2 ramp reaches the tap
69 % sooner than predicted at tt (63 % at ss, 74 % at ff, from ``signoff
sim signoff/pulsegen_sg13g2.toml delaycell --corner tt,ss,ff
--schematic``), while the whole delay at mid-span stays within 3 % of its
prediction at tt, so the fixed part is predicted short by most of the
crossing. The cause has not been looked into yet.

9 Open items
------------

The following items are not done, and each stands in the pending list or in
the design review table.

- The cells and the bias are not laid out, so their rows are met on the
  schematic only.
- The low-Vt devices are predicted with the regular devices' Reff, CD and
  CG, since the characterisation holds no low-Vt figures.
- The share of the pair's gate on the ramp (0.74 in both kit files) has no
  kept run that gives it. ``make ramp-share`` gives 0.553 on SKY130 and
  0.285 on SG13G2 from the crossing, and 0.110 and 0.064 from the slope,
  whose lines miss their points by up to 9 % and 13 % because the ramp
  source keeps only 0.04 V to 0.26 V across it (section 2). The sizer's
  ramp headroom check leaves out the ramp switch's drop.
- The predicted crossing at mid-span runs 15 % to 23 % long on SKY130 and
  63 % to 74 % long on SG13G2, and the pedestal 12 mV to 28 mV low
  (sections 6 and 8). Both stand in the pending list with the ramp gate
  share, as they wait for the same model of the ramp.
- The return model runs 51 % to 72 % short of the bench at tt.
- The SG13G2 cells run in CI on their schematic only. The SG13G2
  pre-layout netlists with the sizer's wire estimate are not written, so
  the SG13G2 stage-delay row reads 93 % on the bare schematic.
