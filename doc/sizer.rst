Sizer
=====

1 Design
--------

The sizer is a tclsh program, ``sizer/sizer.tcl``, that sizes the monocycle
generator for one kit from the characterisation tables under ``char/`` and a
target duration at the middle of the tuning span at tt (default 0.7 ns). It
sizes the output stage, the three edge chains, the trigger taper, the two
tunable delay cells and their bias, checks its own prediction, and writes
the device table from which the xschem writer and the Magic generator build
every view. The delay cells are described in Tunable delay cells and bias. Each block is sized in a file of its own
(``outstage.tcl``, ``chains.tcl``, ``delaycell.tcl``), beside the delay model
(``model.tcl``), the window check (``window.tcl``) and the writers of the
sizer's files (``views.tcl``).

    tclsh sizer/sizer.tcl ?-target NS? ?-char DIR? ?-kits DIR? -out DIR KIT

The kit file ``sizer/kits/KIT.tcl`` names the devices, their xschem symbols,
the minimum sizes, the grid and VDD, and holds the sizing constants of
section 3 with the run that gave each. Its key ``configuration`` names the
kit's sign-off configuration relative to the project root
(``signoff/pulsegen.toml``, ``signoff/pulsegen_sg13g2.toml``), whose
amplitude row the sizer reads (section 3.1). ``make size`` runs the sizer into
``build/sizer/KIT``, and ``make kits`` sizes both kits and writes their
schematics, symbols and netlists. The default-target views are committed
(``sizer/KIT.devices``, ``sizer/KIT.stages``, ``sizer/KIT.stimulus`` and
``xschem/KIT``), each opening with the command that generated it, and
sign-off compares them with the rebuilt ones.

The sizer writes the files listed in the following table.

================== ===========================================================
File               Contents
================== ===========================================================
KIT.devices        device table of every cell, read by both view generators
KIT.stages         edge, input transition, load, delay and output transition
                   predicted for every chain stage at tt
KIT.stimulus       the stimulus of every bench: the tuning span and its
                   count of points, the reference trigger, the pulse window
                   after the trigger edge, and the delay-cell bench's sharp
                   edge and start
stagedelay.inc     the stage-delay bench's stand-in sources and one measure
                   with its prediction for every chain stage
delaycell.inc      the delay-cell bench's cell loads, and the predicted fixed
                   parts, mid-span delay, pedestal and mid-span ramp crossing
                   of cell 1 at every corner
================== ===========================================================

Each value of the stimulus is held once in the sizer, and the sizer takes
what it predicts from the same value. The trigger edge and the sharp edge
are written from 0 % to 100 % (5 ns and 20 ps), and the model sees 0.8 of
each, their time from 10 % to 90 %. The span comes from the kit file. The
stimulus is given in the following table, as ``make kits`` writes it
(``sizer/sky130.stimulus`` and ``sizer/ihp-sg13g2.stimulus``).

============ ======== ======== ============================================
Parameter    SKY130   SG13G2   Meaning
============ ======== ======== ============================================
span_low     0.6 V    0.4 V    bottom of the tuning span
span_high    1.2 V    0.8 V    top of the tuning span
span_step    0.15 V   0.1 V    step between span points
span_points  5        5        span points, an odd count so that one is
                               mid-span
trig_start   2 ns     2 ns     start of the reference trigger's rising edge
trig_edge    5 ns     5 ns     reference trigger edges
trig_high    50 ns    50 ns    reference trigger high time
trig_period  100 ns   100 ns   reference trigger period
pulse_window 20 ns    20 ns    window after the trigger edge that holds the
                               pulse
sharp_edge   20 ps    20 ps    edges of the delay-cell bench's input
sharp_start  10 ns    10 ns    start of the delay-cell bench's rising edge
============ ======== ======== ============================================

2 Delay model
-------------

Each chain stage is predicted for its edge of interest, the edge that it
passes on when the trigger rises. The step delay has the reference form for
one edge, with Reff of the device that drives it:

    t_fall = Reff,n / Wn x (CD + C_load),  t_rise = Reff,p / Wp x (CD + C_load)

CD is the drain charge of both devices for the edge, and C_load the gate
charge of the next stage for the same edge plus the wire of section 3.4. A
series pair in a NAND2 or NOR2 counts twice its Reff. With Reff,p = Reff,n
the mean of both edges is the reference's CG x (Reff,p + Reff,n)/2 x (CD/CG
+ x).

The transition table of the characterisation corrects the step delay twice.
The first correction is what a real stage adds at the table's sharpest input
edge (30 ps), taken as the table's delay at that edge extended to zero
fan-out by least squares, less the unit inverter's own drain term. The
second is the change of the table's delay from that sharpest edge to the
stage's predicted input transition, at the stage's fan-out and P/N ratio.
The stage's output transition is read from the same table and passed on as
the next stage's input. Delays are signed. The first taper stage sees the
trigger edge of 5 ns (4 ns from 10 % to 90 %), so its delay comes almost
wholly from the table. The table is taken at tt, and at ss and ff both
corrections are scaled by the driving device's Reff at the corner over its
Reff at tt.

Only the load term carries Reff in full, since the own drain term of a stage
and that of the unit inverter nearly cancel. That term is what the Reff-swap
fault of section 6 moves.

3 Sizing
--------

3.1 Output stage
~~~~~~~~~~~~~~~~

The drivers are sized for 1.3 times the specification's least amplitude at
ss, into 50 Ohm in parallel with the divider. That amplitude is split between
the two lobes in inverse proportion to their gains from ss to tt (the kit key
``lobe_gain``), so that the lobe peaks match at tt and the pulse keeps little
net area. The
lobe current per um is the saturation current at ss at the driver's finger
width, times a derating measured on the output stage at ss (the drain sees
about VDD/2, and the wire resistance of the extracted stage). The width is
rounded up to the fewest fingers of at most 2.5 um (p) and 2.1 um (n), each
on a 0.1 um step. The n-side inverter drives the n driver at a fan-out of 2,
and the p-side inverter is sized so that it turns its driver on in the same
predicted time. Each gate drives its inverter at a fan-out of 1.5, and the
NAND2 and NOR2 double the width of their series pair.

The least amplitude is the min of the amplitude row of the kit's sign-off
configuration (150 mV on both kits), and the sizer stops if that row is
missing, has no min or is not in mV. The factor of 1.3 is the sizer's own
margin and is held in ``sizer/sizer.tcl``, as are its ratio and duration
holds of section 3.5.

The deratings of the kit files are listed in the following table beside the
figures that ``make derating`` gives on the committed stages. The target
runs the outstage and divider benches at ss, and ``benches/derating.tcl``
divides each lobe's peak over the idle level by the drivers' saturation
current at ss (the sizer's model of the characterisation table, at the
drivers' own finger width) times 50 Ohm in parallel with the divider.

======== ========= ========= ========= ========= ============================================
Kit      p, kit    p,        n, kit    n,        Run
         file      measured  file      measured
======== ========= ========= ========= ========= ============================================
SKY130   0.6699    0.6509    0.8334    0.8345    ``make derating``, which runs ``signoff sim
                                                 signoff/pulsegen.toml outstage divider
                                                 --corner ss --samples 0`` on the committed
                                                 stage extracted with wire resistance
SG13G2   0.7883    0.7883    0.9310    0.9310    ``make derating``, which runs ``signoff sim
                                                 signoff/pulsegen_sg13g2.toml outstage
                                                 divider --corner ss --schematic`` on the
                                                 committed stage's schematic
======== ========= ========= ========= ========= ============================================

The inputs of the measured figures, from the same runs, are given in the
following table.

======== ==== ============= ========= ==================== ==========
Kit      Lobe Drivers       Lobe peak Saturation current   Divider
                                      at ss
======== ==== ============= ========= ==================== ==========
SKY130   p    18.4 um (8)   100.67 mV 3.1169 mA            6.604 kOhm
SKY130   n    6.0 um (3)    96.51 mV  2.3304 mA            6.604 kOhm
SG13G2   p    16.1 um (7)   101.59 mV 2.5991 mA            5.938 kOhm
SG13G2   n    6.8 um (4)    96.73 mV  2.0953 mA            5.938 kOhm
======== ==== ============= ========= ==================== ==========

The SG13G2 kit file holds the figures of this run. They replaced 0.7719 and
0.9235, which came from a stage of p 20 um and n 8.4 um through a
configuration that was not kept, and the sizer gives the same SG13G2 stage
with either pair, so the run stands on the stage it sizes. The SKY130 kit
file keeps the figures of a hand-sized stage of p 17.5 um and n 6.3 um
extracted with wire resistance, which the tree no longer holds. Its measured
p figure is 2.8 % lower, and sized with the measured pair the drivers grow
from p 18.4 um and n 6.0 um to p 19.2 um and n 5.7 um, so that figure
stands in the pending list until the output stage is characterised again.
The same runs give a peak-to-peak amplitude at ss of 197.2 mV on SKY130 and
198.3 mV on SG13G2, 1.31 and 1.32 times the specification's 150 mV.

As a hand check of the tool, the SKY130 p lobe's current of 3.1169 mA into
50 Ohm in parallel with 6.604 kOhm (49.62 Ohm) would give 154.7 mV, and the
measured 100.67 mV is 0.651 of it.

The lobe gains are the lobe peak at tt over the peak at ss, listed in the
following table with the runs that gave them.

======== ======= ======= ====================================================
Kit      p       n       Run
======== ======= ======= ====================================================
SKY130   1.063   1.193   ``signoff sim signoff/pulsegen.toml outstage --corner
                         tt,ss --samples 0`` on the stage of p 17.5 um and n
                         6.3 um, extracted with wire resistance
SG13G2   1.227   1.266   ``signoff sim signoff/pulsegen_sg13g2.toml monocycle
                         --schematic``, the deck's lobe peaks at mid-span, on
                         the generator with p 16.1 um and n 7.2 um drivers
======== ======= ======= ====================================================

3.2 Edge chains
~~~~~~~~~~~~~~~

The chains are matched in pairs at tt, as the fixed delays must leave each
lobe one ramp crossing time. The SFE chain is the shortest odd chain. The FRE
chain equals the fixed delay of delay cell 2 and the SFE chain, and the FFE
chain equals the fixed delay of cell 1 and the FRE chain, each corrected for
the output-stage paths that open and close its lobe (NOR2 and inverter for
the positive lobe, NAND2 and inverter for the negative one). Each chain
grows geometrically from its first stage to its load. The sizer takes the
fewest stages of the path's parity that reach the target from the smallest
first stage, and then the first stage that meets it, by bisection with a
bounded count of 50 steps and at most 41 stages. Stage widths are on a
0.05 um step at a P/N ratio of 2, with fingers from 0.8 um to 2.55 um.

Each cell's fixed part depends on the chain that it drives and on the edge
that starts it, so the chains, the taper and both fixed parts are sized
together in passes. A pass that leaves every stage, cell 1's output edge and
the edge at AB (both to 0.01 ps) as the pass before ends the sizing, and a
design that has not settled after 12 passes is refused with both edges. The
default SKY130 design settles in eight passes and the SG13G2 design in four.
The matching holds at tt, and the sizer prints the delay that each lobe
keeps at ss and ff.

The FRE chain is sized with the edge that cell 1 gives into each candidate
first stage, since a wide first stage loads the cell and slows that edge.
When the chain was sized for the edge of the previous pass instead, the
SG13G2 passes never settled: its FRE chain changed between four and six
stages and its FFE chain between nine and eleven from one pass to the next,
as each FRE chain gave cell 1 an edge that called for the other length.

3.3 Taper
~~~~~~~~~

The taper runs from a first stage of Wn 1 um and Wp 2 um to the load on AB
(the first FFE stage, the input of delay cell 1 and the wire). It has an
even number of stages, so that AB rises with the trigger, with the fan-out F
= (CL/CG1)^(1/N) nearest to 4.

3.4 Wire estimate
~~~~~~~~~~~~~~~~~

The wire on a net between neighbouring cells of a row is taken from the
extracted SKY130 chains and output stage: 3.36 fF, plus 0.57 fF for each
finger of the driving stage and 0.47 fF for each finger of the driven one.
FRE also carries 0.24 fF/um of track across the output stage. Wire
resistance adds about the same delay to every stage whatever its load, 6.0
ps to a rising and 4.5 ps to a falling edge, which is the difference between
the chains cell extracted with and without it at tt. SG13G2 has no layout yet
and uses the SKY130 figures.

3.5 Window and refusals
~~~~~~~~~~~~~~~~~~~~~~~

Each lobe is the ramp crossing time of its cell plus the delay that the
matched chains leave at the corner, and the duration adds both lobes and the
tails of the driver and load (0.16 ns at tt, 0.20 ns at ss, 0.14 ns at ff).
The sizer holds each lobe and the duration to a ratio of 1.7 between the
span ends at every corner, and the duration to 1.3 ns at ss at the top of
the span (Tunable delay cells and bias, section 3). The window is found by
bisection on the mid-span lobe with the chains as sized: 0.442 ns to
0.776 ns at mid-span at tt on SKY130 and 0.594 ns to 0.935 ns on SG13G2
(the first line of ``tclsh sizer/sizer.tcl -out DIR KIT`` for each kit),
where the duration ratio sets the least target and the duration at ss the
greatest.

The sizer stops with a message and exit status 1, and writes nothing, for a
target outside the window (with the computed limits and every limit that
failed), a pair whose common-mode range misses the span at any corner, an
unknown kit, a missing or garbled table, a width off the kit grid or outside
the finger limits, and an output path that is a folder. Its files are written under
partial names and renamed only when all are complete.

4 Sized design
--------------

The sized cells at the default target are listed in the following table,
from ``make kits`` (the committed ``sizer/sky130.devices`` and
``sizer/ihp-sg13g2.devices``). Widths are n over p in um, totals over the
fingers.

================== ========================== ==========================
Cell               SKY130                     SG13G2
================== ========================== ==========================
NOR2               0.8 / 3.2                  0.95 / 3.8
NAND2              0.85 / 0.85                1.0 / 1.0
p-side inverter    1.45 / 2.9                 2.0 / 4.0
n-side inverter    0.9 / 1.8                  1.05 / 2.1
drivers            n 6.0 (3), p 18.4 (8)      n 6.8 (4), p 16.1 (7)
taper              2 stages, 289 ps           2 stages, 525 ps
FFE chain          11 stages, 498 ps          9 stages, 393 ps
FRE chain          6 stages, 287 ps           4 stages, 199 ps
SFE chain          1 stage, 51 ps             1 stage, 39 ps
delay cells        Tunable delay cells and    Tunable delay cells and
                   bias, section 4            bias, section 4
================== ========================== ==========================

The sizer's own figure of the delay that each lobe keeps, and of the
crossover between the two driver gates at the FRE edge (n driver on less p
driver off), is given in the following table from the same run.

====== =============== =============== ============ ============= ============= ============
Corner SKY130 positive SKY130 negative SKY130       SG13G2        SG13G2        SG13G2
       lobe            lobe            crossover    positive lobe negative lobe crossover
====== =============== =============== ============ ============= ============= ============
tt     +1 ps           0 ps            +3 ps        0 ps          +10 ps        +11 ps
ss     -5 ps           -13 ps          +7 ps        -55 ps        -27 ps        +17 ps
ff     -1 ps           +3 ps           0 ps         +21 ps        +22 ps        +8 ps
====== =============== =============== ============ ============= ============= ============

On SKY130 the cells' fixed parts follow the corner with the chains, so the
lobes keep under 15 ps at ss and ff. On SG13G2 the taper and chains slow
more at ss than the cells do.

5 Stage delays
--------------

The stagedelay bench ``benches/stagedelay.sp`` drives TRIG with the
reference's 5 ns edge and D1 and D2 with ideal edges at the times and
transitions that the sizer predicts for the delay cells at mid-span, loads AB
with the input of cell 1 as a capacitor and the three edges with
the extracted output stage, and measures every chain stage of the extracted
chains cell for its edge of interest. Every inner net that it probes is
labelled in the chains cell's layout. The delay_agreement row holds the
worst error at tt to 25 %.

The per-stage figures are listed in the following table, from ``signoff run
signoff/pulsegen.toml`` on the default design, extracted with wire
resistance. The worst stage is the first FFE stage, at 14.7 %.

======== ==== ======== ======= ========== ========== =======
Stage    Edge Input    Load    Predicted  Simulated  Error
======== ==== ======== ======= ========== ========== =======
xtaper1  fall 4000 ps  10.4 fF 163.6 ps   179.5 ps   8.8 %
xtaper2  rise 565 ps   10.4 fF 125.0 ps   114.4 ps   9.2 %
xffe1    fall 171 ps   9.1 fF  62.8 ps    54.7 ps    14.7 %
xffe2    rise 67 ps    10.5 fF 54.5 ps    49.3 ps    10.5 %
xffe3    fall 76 ps    10.3 fF 46.7 ps    43.2 ps    8.1 %
xffe4    rise 44 ps    11.2 fF 46.1 ps    46.6 ps    1.0 %
xffe5    fall 68 ps    11.0 fF 43.8 ps    41.4 ps    5.8 %
xffe6    rise 40 ps    12.0 fF 43.7 ps    44.2 ps    1.1 %
xffe7    fall 65 ps    11.6 fF 42.1 ps    38.5 ps    9.2 %
xffe8    rise 38 ps    12.9 fF 42.3 ps    42.5 ps    0.4 %
xffe9    fall 62 ps    12.4 fF 40.7 ps    38.9 ps    4.7 %
xffe10   rise 36 ps    13.8 fF 40.8 ps    43.5 ps    6.2 %
xffe11   fall 60 ps    8.9 fF  35.0 ps    33.4 ps    5.0 %
xfre1    fall 206 ps   11.6 fF 68.8 ps    65.9 ps    4.4 %
xfre2    rise 77 ps    14.2 fF 55.6 ps    51.4 ps    8.1 %
xfre3    fall 74 ps    15.7 fF 43.9 ps    40.0 ps    9.7 %
xfre4    rise 41 ps    20.3 fF 43.1 ps    44.8 ps    3.7 %
xfre5    fall 63 ps    22.2 fF 40.3 ps    39.1 ps    3.2 %
xfre6    rise 36 ps    21.4 fF 35.5 ps    37.6 ps    5.7 %
xsfe1    fall 198 ps   6.4 fF  51.0 ps    47.7 ps    6.9 %
======== ==== ======== ======= ========== ========== =======

An earlier sizing, made before the wire-resistance term was added, gave a
worst error of 10.0 % on the capacitance-only extraction (``-D
parasitics=c``) and 58.9 % on the schematic, which has no wire at all, from
``signoff sim signoff/pulsegen.toml stagedelay --corner tt`` with each
option. The model therefore depends on the wire estimate, and the view in
which the row is judged is the one in which the whole generator is signed
off.

The first two taper stages are also held to one ngspice run of their own in
``tests/sizer_taper.test``: a schematic deck of both stages with the first
FFE stage as load and the estimated wire as capacitors, at tt, against the
model without the wire-resistance term. It gave 174.4 ps against 159.1 ps
predicted for the first stage and 108.3 ps against 119.0 ps for the second,
within the 25 % that the test allows.

6 Reff-swap fault
-----------------

``tests/faults/reff_swap.patch`` makes the model read the Reff of the n
device where it wants the p device's, and the other way round. Its build
(``make kits layout``) sizes again from the patched model and remakes the
device table, the stage predictions, the schematics, the netlists and the
layout, and it exits 0. ``signoff run signoff/pulsegen.toml`` caught it by
spec:delay_agreement at 74.0 % at tt, with errors from
19 % to 69 % on the FFE stages.

An earlier run of this fault voided its stage-delay run instead: the patched
sizing put an FFE inverter of two 1.35 um n fingers beside one of a single
1.75 um finger, Magic's device generator gave both n devices the same
hashed cell name and painted the second into the first, and the chains cell
shorted three FFE nets to VSS. The layout generator now draws each device
cell itself under a free name, and ``tests/layout.test`` holds a table of
20 inverter sizes, with that pair among them, to LVS.

7 Run times
-----------

The sizer alone took 1.6 s for SKY130 and 1.4 s for SG13G2, most of it in
the passes of chain sizing. Sizing and writing the schematics, symbols and
netlists of one kit (``make netlists``, xschem in batch) took 3.3 s for
SKY130 and 2.7 s for SG13G2.
