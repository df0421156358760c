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
and edge growth at the corner, plus 0.74 of the pair device's gate and the
drains of both switches. V_x is the tap for a source setting V behind the
user's 10 kOhm, V_0 the pedestal diode's gate-source voltage from the pair
table at its current density, and I_ramp the reference current times the
mirror ratio. The reference current solves (VDD - Vgs)/R for the diode at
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

====== ====== ====== ====== ====== ====== ======== ========== =============
Corner 0.6 V  0.75 V 0.9 V  1.05 V 1.2 V  Crossing Whole      Nonlinearity
                                          ratio    delay ratio of span
====== ====== ====== ====== ====== ====== ======== ========== =============
tt     350 ps 412 ps 480 ps 558 ps 652 ps 2.87     1.86       6.9 %
ss     449 ps 528 ps 616 ps 716 ps 835 ps 2.69     1.86       6.8 %
ff     265 ps 313 ps 365 ps 424 ps 495 ps 3.27     1.87       6.8 %
====== ====== ====== ====== ====== ====== ======== ========== =============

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
the input's VDD/2 crossing until the ramp node (xcell1.ramp) passes VX, so
it holds the input inverter's delay, which the predicted crossing from V0
to the tap does not. Each error is the simulated figure less the predicted
one. The figures are given in the following table, from ``signoff sim
signoff/pulsegen.toml delaycell --corner tt,ss,ff --schematic -j 2``.

====== ========= ========= ======== ========= ========= ========
Corner Pedestal  Pedestal  Error    Crossing  Crossing  Error
       predicted simulated          predicted simulated
====== ========= ========= ======== ========= ========= ========
tt     0.749 V   0.763 V   +13.7 mV 269.7 ps  250.7 ps  -7.0 %
ss     0.737 V   0.749 V   +12.5 mV 348.9 ps  340.2 ps  -2.5 %
ff     0.771 V   0.784 V   +13.2 mV 200.2 ps  179.3 ps  -10.4 %
====== ========= ========= ======== ========= ========= ========

The pedestal sits 12 mV to 14 mV above its prediction at every corner, and
the ramp reaches the tap 2.5 % to 10.4 % sooner than predicted although the
simulated figure holds the input inverter as well. The model corrects
neither yet, and the causes have not been separated by a run of their own.

The returns on the bench at tt were 51 % to 72 % slower than the sizer's
return figure (2.50 ns and 3.24 ns at the span ends), so its predicted
return spacings are short by as much. The error lies on the side of the
50 ps that the return order needs.

7 SG13G2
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
mid-span crossing, sizer / bench  265.1 ps / 106.7 ps
================================= ==================

The last two rows come from ``signoff sim signoff/pulsegen_sg13g2.toml
delaycell --corner tt --schematic -j 2`` on the bench that prints them
(section 6), which gave every other figure of the table again. The ramp of
SG13G2 reaches the tap 60 % sooner than predicted, while the whole delay at
mid-span stays within 3 % of its prediction. The cause has not been looked
into yet.

8 Open items
------------

The following items are not done, and each stands in the pending list or in
the design review table.

- The cells and the bias are not laid out, so their rows are met on the
  schematic only.
- The low-Vt devices are predicted with the regular devices' Reff, CD and
  CG, since the characterisation holds no low-Vt figures.
- The share of the pair's gate on the ramp (0.74) was fitted on a scratch
  run of a SKY130 cell with MIM sides of 3, 4.3, 6 and 8 um at tt, and
  SG13G2 uses the same figure.
- The return model runs 51 % to 72 % short of the bench at tt.
- The SG13G2 mismatch and stage-delay benches are not built, and CI does
  not run the SG13G2 configuration yet.
