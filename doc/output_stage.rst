Output stage
============

1 Design
--------

The output stage merges the three edges into the monocycle. NOR2(FFE, FRE)
drives an inverter that drives the p driver from VDD to OUT, and NAND2(FRE,
SFE) drives an inverter of the same fan-out that drives the n driver from OUT
to VSS. At idle FFE and SFE are high and FRE is low, so both driver gates are
off and OUT rests at VDD/2 on a divider of two res_high_po legs of about
11.6 kOhm each. The positive lobe is drawn while FFE has fallen and FRE has
not yet risen, and the negative lobe while FRE is high and SFE has not yet
fallen. During a lobe the driver works as a current source into the 50 Ohm
load, so the lobe height is its saturation current times about 50 Ohm.

The block has the ports listed in the following table.

====== ========= ==================================================
Port   Direction Function
====== ========= ==================================================
FFE    input     first falling edge, idle high
FRE    input     first rising edge, idle low
SFE    input     second falling edge, idle high
OUT    output    monocycle, idles at VDD/2
VDD    supply    1.8 V
VSS    ground    substrate and the taps of every device
====== ========= ==================================================

2 Sizes
-------

The sizes come from the sizer's device table ``sizer/sky130.devices``
(Sizer, section 3.1). The driver is sized for 1.3 times the 150 mV minimum
at the slow corner, on the extraction with wire resistance in which the
block is signed off, and no more, since a wider driver loads the gates and
raises the switching current. That amplitude is split between the lobes so
that their peaks match at tt, because the n lobe grows more from ss to tt
than the p lobe (Monocycle generator, section 2). The n-side inverter drives its driver at a
fan-out of 2, the p-side inverter is sized to turn its driver on in the same
predicted time, and each gate drives its inverter at a fan-out of 1.5.

The devices are listed in the following table. Widths are totals over the
fingers, and every length is 0.15 um.

=================== ============================ ================== ==================
Cell                Devices                      n width            p width
=================== ============================ ================== ==================
pulsegen_nor2_os    NOR2, p in series            0.8 um             3.2 um, 2 fingers
pulsegen_nand2_os   NAND2, n in series           0.85 um            0.85 um
pulsegen_inv_osp    inverter to the p driver     1.45 um            2.9 um, 2 fingers
pulsegen_inv_osn    inverter to the n driver     0.9 um             1.8 um
pulsegen_outstage   p driver                                        18.4 um, 8 fingers
pulsegen_outstage   n driver                     6.0 um, 3 fingers
=================== ============================ ================== ==================

Each divider leg is two res_high_po_0p35 segments of L 4.85 um in series.
The linear res_high_po model is used because the voltage-dependent body of
res_xhigh_po lets ngspice settle on false operating points (architecture,
section 3.1). The legs are long for matching. Two segments of 4.85 um fit in
the row height and give about the resistance of the earlier single
res_xhigh_po_0p35 leg of L 1.6 um, which the kit model's equations put at
11.6 kOhm at tt, with 6.1 times its area.

The divider bench ``benches/divider.sp`` sweeps a current of plus and minus
10 uA into OUT with both drivers off and gives the divider resistance at OUT.
Run by ``signoff sim signoff/pulsegen.toml divider --corner tt,ss,ff`` on the
extracted cell, it gave 5.83 kOhm at tt, 6.60 kOhm at ss and 5.03 kOhm at ff,
so each leg is 11.66 kOhm at tt and the divider draws 77 uA.

3 Layout
--------

Every transistor is drawn by the kit's Magic generator with its own tap ring.
The n device of each column stands on the ground rail and the p device hangs
from the supply rail, and all gate cells share one row height so that they
abut. The row holds NOR2, inverter, p driver, divider, n driver, inverter and
NAND2, the last three mirrored, so that both driver drains meet on a short
metal2 plate over the divider. The four divider segments stand side by side
on the ground rail, each in its own guard ring. The segments of a leg are
joined on metal2 at alternate ends, the upper leg starting from the supply
rail and the lower leg ending on the ground rail. FRE crosses the row under
the ground rail. The driver source and drain bars are 0.8 um tall via1 arrays,
to keep their series resistance low. The layout is written by
``layout/build.tcl`` from the same table as the schematics.

4 Results
---------

The figures below come from the window bench ``benches/outstage.sp``, run by
``signoff sim signoff/pulsegen.toml outstage --corner tt,ss,ff --samples 0``
on the output stage extracted with wire resistance (``parasitics = "rc"``,
the configuration's default). The bench drives FFE low at 10 ns, FRE high
0.4 ns later and SFE low 0.4 ns after that, with 50 ps edges. OUT feeds a
1 nF DC block into 50 Ohm in parallel with 1 pF, and the lobes are taken on
the load after the DC block. The lobe lead is the time of the load minimum
less the time of its maximum, so it is positive when the positive lobe comes
first.

The results per corner are listed in the following table.

====== ========== ========== ========== =========== =========== ============
Corner Idle error Lobe lead  First lobe Second lobe Peak to     Driver
                                                    peak        current
====== ========== ========== ========== =========== =========== ============
tt     0.03 mV    440 ps     107.0 mV   -115.3 mV   222.2 mV    2.19 / -2.34 mA
ss     0.04 mV    438 ps     100.7 mV   -96.5 mV    197.2 mV    2.06 / -1.96 mA
ff     0.03 mV    444 ps     108.9 mV   -137.0 mV   245.9 mV    2.24 / -2.79 mA
====== ========== ========== ========== =========== =========== ============

The slow-corner amplitude is 1.31 times the 150 mV minimum, inside the
sizing band of section 7. The same run on the earlier drivers of 17.5 um and
6.3 um, each sized for half the amplitude at ss, gave 103.7 mV and
-120.7 mV at tt, which is where the kit's lobe gains come from.

5 Return edges
--------------

On the falling trigger edge the edges return, and the bench plays two
orders. After the first monocycle FFE rises, FRE falls 50 ps later and SFE
rises 50 ps after that, which is the order and the least spacing that the
generator must keep. After the second monocycle the order is reversed: SFE
rises first, FRE falls 50 ps later and FFE rises last, so that both windows
open for about 50 ps. The largest load excursion from 0.1 ns before each
return to 4 ns after it is taken against the level just before it, and also
given as a share of the larger lobe peak.

The excursion per corner and return spacing is listed in the following
table, from ``signoff sim signoff/pulsegen.toml outstage --corner tt,ss,ff
--at tspace=50p,75p,100p,150p``. The spacing in order gave the same
excursion at every spacing of that run.

====== ========== ================ ================ ================ ================
Corner In order,  Reversed by      Reversed by      Reversed by      Reversed by
       50 ps      50 ps            75 ps            100 ps           150 ps
====== ========== ================ ================ ================ ================
tt     0.14 %     0.14 mV, 0.12 %  0.23 mV, 0.20 %  1.4 mV, 1.23 %   74.4 mV, 64.6 %
ss     0.15 %     0.15 mV, 0.15 %  0.15 mV, 0.15 %  0.64 mV, 0.63 %  28.0 mV, 27.8 %
ff     0.12 %     0.14 mV, 0.10 %  0.54 mV, 0.40 %  35.4 mV, 25.8 %  107.5 mV, 78.5 %
====== ========== ================ ================ ================ ================

Edges that return in order 50 ps apart leave the load within 0.15 % of the
peak. A reversal of 75 ps moves it by under 1 mV at every corner, because
the gates and the driver do not respond to so short an overlap, while one of
100 ps already gives 26 % at ff and one of 150 ps a second pulse at every
corner.
OUT therefore cannot show whether the return spacing holds. The spacing must
be measured at the NOR and NAND inputs, as the return_spacing row of the
monocycle bench does, and a reversal that grows under mismatch becomes a
second pulse long before the ringing row sees it.

6 Own rows
----------

The configuration ``signoff/pulsegen.toml`` holds the output stage to the
rows listed in the following table, on the extracted cell at tt, ss and ff.

====================== ================================================ ==================
Row                    Figure                                           Limit
====================== ================================================ ==================
outstage_lobe_order    lobe lead (section 4)                            at least 0 ps
outstage_idle          OUT before the first edge, less VDD/2            within 50 mV
outstage_idle_mc       the same, mean and three sigma of 10 samples     within 50 mV
outstage_return_quiet  excursion after edges in order 50 ps apart       at most 10 % of peak
====================== ================================================ ==================

The 10 % limit of the last row is the ringing limit of the specification,
which holds every excursion after the monocycle's peak.

The idle level under mismatch comes from ten fixed-seed samples at tt. The
figures are given in the following table, from ``signoff sim
signoff/pulsegen.toml outstage --samples 10`` and the same run with
``--schematic``. The last column is the worst of mean and three sigma, as
the outstage_idle_mc row of a ``signoff run`` reported it.

============================ ====================== ======= =====================
View                         Idle error, 10 samples Sigma   Mean and three sigma
============================ ====================== ======= =====================
extracted with resistance    -13.7 to 11.6 mV       9.4 mV  28.2 mV
schematic                    -9.8 to 12.6 mV        8.2 mV
============================ ====================== ======= =====================

The larger sigma, 9.4 mV on the extraction, gives three sigma of 28.2 mV,
which leaves room for the spread of a 10-sample estimate below 50 mV. The
extraction of the earlier drivers (17.5 um and 6.3 um) gave a sigma of
10.9 mV with the same divider. Ten samples give only a rough estimate, and
the cause of the difference was not looked into.

7 Sizing band and hand calculation
----------------------------------

The test ``tests/outstage_hand.test`` holds the slow-corner amplitude on the
extraction with wire resistance between 195.0 mV (1.3 times the 150 mV
minimum) and 214.5 mV (10 % above that). In a copy of the earlier drivers
with both widths doubled (wdp 35.0, wdn 12.6) the test failed the band at
370.6 mV.

Each lobe is also compared with the driver width times its saturation
current per um at full gate and drain drive (Field notes, section 2: 191 uA/um
for pfet_01v8 and 505 uA/um for nfet_01v8 at tt), into 50 Ohm in parallel with
the 5.83 kOhm divider of section 2. The same test runs the bench at
tt and requires the first lobe to be positive and the second negative, each
between 0.6 and 1.1 times its hand figure. The hand figure reads the widths
from the same table that builds the cell, so this check ties the model to the
simulation at one point and does not judge the size. The size is judged by
the band.

The comparison at tt is given in the following table, from the tt run of
section 4.

====== ============ =========== =======
Lobe   Hand figure  Simulated   Ratio
====== ============ =========== =======
first  174.2 mV     107.0 mV    0.61
second -150.2 mV    -115.3 mV   0.77
====== ============ =========== =======

The simulated lobes fall short of the hand figures because the drivers see
about 0.8 V across them during a lobe, not the 1.8 V at which the saturation
currents were taken, and the p driver loses more to that than the n driver.

8 Extraction
------------

The output stage is extracted with wire resistance, and ``-D parasitics=c``
on the same command gives the capacitance-only view for comparison. That run
gave 257.3 mV at tt, 225.5 mV at ss and 287.4 mV at ff, so wire resistance
costs 13 % of the amplitude at ss.

Most of that resistance sits in the driver fingers. The extracted netlist
places about 188 Ohm between each p driver finger's terminal and its metal
path, which is the whole li1 strip of a 2.5 um finger at Magic's 12.8 Ohm per
square (2.5 um over 0.17 um is 14.7 squares). The kit generator covers that
strip with contacts and metal1 along the whole finger, and a distributed
finger current would see far less than the full strip. No run here has
measured the distributed case, so the driver is sized on the extraction as
it stands.
