Device characterisation
=======================

1 Method
--------

The sizer works from measured device figures, one set for each kit and
corner. The benches are ngspice decks written and run by ``char/char.tcl``,
one ngspice process and one run folder for each deck, one thread each, with
as many processes at a time as the machine has cores. Each kit has one main
deck for each corner and one transition deck at tt. The models are loaded from
the kit's own library under ``$PDK_ROOT`` (SKY130
``libs.tech/combined/sky130.lib.spice``, SG13G2 ``cornerMOSlv.lib`` with the
PSP models compiled for ngspice). The SKY130 runs set ngspice's behaviour
to ``hsa``, as sign-off does for that kit, and the SG13G2 runs leave it at
ngspice's default, as sign-off does for that kit.

The committed SKY130 tables were made before the behaviour was set. Run
again with it (``make char-check``), every SKY130 figure stayed within
0.75 % of its committed value (main table 0.75 %, pair table 0.30 %,
threshold and transition tables unchanged), inside the comparison's 1 %, so
the tables were not renewed.

The corners are listed in the following table. Resistors and capacitors are
not characterised, so the corner of each is not set.

====== ============================== ==============================
Corner SKY130 at 1.8 V                SG13G2 at 1.2 V
====== ============================== ==============================
tt     section tt, 27 C               section mos_tt, 27 C
ss     section ss, 85 C               section mos_ss, 85 C
ff     section ff, -40 C              section mos_ff, -40 C
====== ============================== ==============================

The unit inverter has Wn 1 um and Wp 2 um at the minimum length (0.15 um on
SKY130, 0.13 um on SG13G2). The main figures are also taken on an inverter
five times as wide, with every load scaled by five. Every SKY130 instance carries the junction areas
of the kit's symbols (0.29 um of diffusion), and the SG13G2 models work them
out from w and ng.

The figures are defined as follows.

* Reff,n and Reff,p are the slopes of the 50 % delay of a unit inverter
  against an added load of 4, 8, 16 and 32 fF, each by least squares, times
  the width of the device that drives the edge. The inverter is driven by a
  copy of itself, which is driven by a third copy, so its input edge is a
  real one.
* CG is the charge that enters a gate while it moves from its rail to
  VDD/2, over VDD/2 and the width. The drain is held where the output of a
  loaded stage rests before it switches (at VDD for a rising gate, at 0 V for
  a falling one). That is the charge that a driving stage must deliver before
  its own output crosses VDD/2, so CG works as an ideal load capacitor in the
  delay model. cg_rise is for a rising gate and cg_fall for a falling one.
* CD is the charge that enters a drain while it moves from its rail to
  VDD/2, with the gate off, over VDD/2 and the width.
* Isat is the drain current at full gate drive with the drain at the
  opposite rail, per um of width.
* The transition table gives the 50 % delay and the 10 % to 90 % output
  transition of an inverter of Wn 1 um for Wp/Wn of 1.5, 2, 2.5 and 3, into a
  copy of itself scaled by a fan-out of 1, 2, 4 and 8, against a linear
  input ramp whose 10 % to 90 % time runs from 30 ps to 5 ns in nine steps.
  Each edge is named by the output (fall for a rising input). Delays are
  signed. The threshold table gives the input voltage at which an unloaded
  inverter of each ratio has its output equal to its input.
* The pair table gives the gate-source voltage of each candidate pair device
  (W 4 um, L 0.5 um and 1 um) at 0.5, 1, 2, 5 and 10 uA/um, with the drain at
  VDD/2 and the source raised above the body by 0 V, 0.2 V and 0.4 V on
  SKY130, and by 0 V, 0.15 V and 0.3 V on SG13G2.

2 Main table
------------

The main figures of both kits are listed in the following table, copied from
the tables of ``make char`` (``tclsh char/char.tcl -out char sky130
ihp-sg13g2``) as committed in ``char/sky130/main.tab`` and
``char/ihp-sg13g2/main.tab``. W is the width of the device in um, Reff is in
Ohm um, the charges in fF/um and Isat in uA/um. The test ``doc-1`` of
``tests/char_doc.test`` holds every row here to the committed tables.

============================ ====== ==== ====== ======= ======= ======= ======= ======
Device                       Corner W    Reff   CG rise CG fall CD rise CD fall Isat
============================ ====== ==== ====== ======= ======= ======= ======= ======
sky130_fd_pr__nfet_01v8      tt     1    2051   0.9766  1.487   0.8056  0.671   475.6
sky130_fd_pr__nfet_01v8      tt     5    1927   1.004   1.492   0.7887  0.6539  506.4
sky130_fd_pr__pfet_01v8      tt     2    5512   1.322   0.8831  0.4377  0.553   185.5
sky130_fd_pr__pfet_01v8      tt     10   5323   1.315   0.8624  0.4211  0.5328  191.3
sky130_fd_pr__nfet_01v8      ss     1    2574   0.9678  1.461   0.8911  0.7297  376.4
sky130_fd_pr__nfet_01v8      ss     5    2280   1.003   1.465   0.8722  0.71    424.4
sky130_fd_pr__pfet_01v8      ss     2    5968   1.314   0.867   0.4624  0.5919  169.2
sky130_fd_pr__pfet_01v8      ss     10   5753   1.307   0.8345  0.4449  0.5701  174.4
sky130_fd_pr__nfet_01v8      ff     1    1635   0.9851  1.515   0.7129  0.6056  600.5
sky130_fd_pr__nfet_01v8      ff     5    1469   1.007   1.521   0.6987  0.5914  695.2
sky130_fd_pr__pfet_01v8      ff     2    5434   1.325   0.9018  0.4079  0.5091  191
sky130_fd_pr__pfet_01v8      ff     10   4945   1.315   0.8987  0.3923  0.4906  210.6
sg13_lv_nmos                 tt     1    1652   1.31    1.939   0.9584  0.865   400.5
sg13_lv_nmos                 tt     5    1455   1.312   1.934   0.9441  0.8525  454.4
sg13_lv_pmos                 tt     2    3231   1.632   1.11    0.6911  0.7912  208.8
sg13_lv_pmos                 tt     10   3320   1.638   1.115   0.6844  0.7842  203.1
sg13_lv_nmos                 ss     1    2171   1.265   1.859   0.9855  0.8868  301.1
sg13_lv_nmos                 ss     5    1912   1.267   1.856   0.9697  0.8732  341.3
sg13_lv_pmos                 ss     2    4141   1.564   1.064   0.7123  0.8161  161.7
sg13_lv_pmos                 ss     10   4323   1.57    1.068   0.7051  0.8086  154.6
sg13_lv_nmos                 ff     1    1303   1.364   2.035   0.9363  0.8446  512.8
sg13_lv_nmos                 ff     5    1149   1.366   2.027   0.9232  0.8332  581.2
sg13_lv_pmos                 ff     2    2407   1.709   1.161   0.6709  0.7707  282.2
sg13_lv_pmos                 ff     10   2464   1.716   1.165   0.6648  0.7643  275.4
============================ ====== ==== ====== ======= ======= ======= ======= ======

Each figure is taken at the unit widths and at five times them, because the
figures per um depend on the width. A narrow SKY130 nfet carries 6 % less
current per um at tt than a wide one and 11 % less at ss, so a wide driver
must be sized from the wide rows. The SG13G2 pmos goes the other way, by 3 %
to 4 %. The SKY130 pfet is barely faster at ff than at
tt, because the ff corner is taken at -40 C, where its higher threshold
cancels most of the higher mobility.

3 Second methods
----------------

Each kind of figure is compared once with a second method in
``tests/char_methods.test``, which runs its own SKY130 deck at tt and reads
the committed tables. The figures below are from one run of that deck on the
tables of section 2.

============================== ==================================== ========= ========= =========
Figure                         Second method                        Table     Second    Tolerance
============================== ==================================== ========= ========= =========
Reff, every row of both kits   VDD/(2 Isat) by hand                 see 2     see 2     30 %
cg_rise, nfet                  mean AC gate capacitance, 12 points  0.9766    0.9764    5 %
cg_fall, nfet                  mean AC gate capacitance, 12 points  1.487     1.487     5 %
cg_rise, pfet                  mean AC gate capacitance, 12 points  1.322     1.323     5 %
cg_fall, pfet                  mean AC gate capacitance, 12 points  0.8831    0.883     5 %
cd_rise, nfet                  junction and overlap terms of card   0.8056    0.8045    10 %
cd_fall, nfet                  junction and overlap terms of card   0.671     0.6698    10 %
Isat, nfet                     slope of a 1 pF discharge            475.6     473.5     3 %
Isat, pfet                     slope of a 1 pF charge               185.5     184.0     3 %
threshold, ratio 2             self-biased inverter                 0.8722    0.8722    1 %
Vgs, nfet_01v8_lvt, 5 uA/um    diode fed 20 uA                      0.6365    0.6396    3 %
Vgs, pfet_01v8, 5 uA/um        diode fed 20 uA                      1.227     1.224     3 %
delay on rising trigger        direct run, 5 ns edge, fan-out 4     212 ps    218 ps    5 %
delay on falling trigger       direct run, 5 ns edge, fan-out 4     423 ps    417 ps    5 %
output fall time               direct run, 5 ns edge, fan-out 4     621 ps    623 ps    5 %
============================== ==================================== ========= ========= =========

The Reff of each row lies 8 % to 16 % above VDD/(2 Isat), because the input
of the inverter is a real edge rather than a step and the drain current falls
with the drain voltage. The trigger edge
of 5 ns from rail to rail has a 10 % to 90 % time of 4 ns, so the table
figures of the last three rows are interpolated between its rows at 3 ns and
5 ns. The direct run also agrees within 15 % with the figures given in the
architecture, section 4.2 (200 ps, 397 ps and 621 ps), and the test checks
that as well.

4 Regeneration and comparison
-----------------------------

``make char`` runs every bench again and replaces the committed tables. The
tables of one kit are written to a scratch folder and put in place only when
every run of that kit has printed every figure, so a failed run leaves the
earlier tables as they were. An unknown kit, a corner that the kit does not
have, a missing model file, an ngspice run that fails, reports an error or
prints no figure each stop the run with a message and exit status 1.

``make test`` runs the benches again into ``build/char`` and compares every
figure with the committed tables. A figure more than 1 % away from its
committed value, a missing or extra table, column or row, a changed key and a
field that is no number each fail the comparison. Both kits at every corner
took 49 s on two cores (``taskset -c 0,1 make char-check``).
