Output stage
============

1 Design
--------

The output stage merges the three edges into the monocycle. NOR2(FFE, FRE)
drives an inverter that drives the p driver from VDD to OUT, and NAND2(FRE,
SFE) drives an inverter of the same fan-out that drives the n driver from OUT
to VSS. At idle FFE and SFE are high and FRE is low, so both driver gates are
off and OUT rests at VDD/2 on a divider of two res_xhigh_po resistors of about
10 kOhm each. The positive lobe is drawn while FFE has fallen and FRE has not
yet risen, and the negative lobe while FRE is high and SFE has not yet fallen.
During a lobe the driver works as a current source into the 50 Ohm load, so
the lobe height is its saturation current times about 50 Ohm.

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

The sizes come from the hand-written device table ``sizer/sky130.devices``,
which the sizer will replace. The driver is sized for 1.3 times the 150 mV
minimum at the slow corner and no more, since a wider driver loads the gates
and raises the switching current. Each inverter drives its driver at a fan-out
of about 2.3 so that both driver gates switch with the same delay.

The devices are listed in the following table. Widths are totals over the
fingers, and every length is 0.15 um.

=================== ============================ ================== ==================
Cell                Devices                      n width            p width
=================== ============================ ================== ==================
pulsegen_nor2_os    NOR2, p in series            1.2 um             4.8 um, 2 fingers
pulsegen_nand2_os   NAND2, n in series           1.6 um             1.6 um
pulsegen_inv_osp    inverter to the p driver     2.2 um             4.4 um, 2 fingers
pulsegen_inv_osn    inverter to the n driver     0.8 um             1.6 um
pulsegen_outstage   p driver                                        15.0 um, 6 fingers
pulsegen_outstage   n driver                     5.4 um, 3 fingers
=================== ============================ ================== ==================

The divider is two res_xhigh_po_0p35 resistors of L 1.6 um in series.

3 Layout
--------

Every transistor is drawn by the kit's Magic generator with its own tap ring.
The n device of each column stands on the ground rail and the p device hangs
from the supply rail, and all gate cells share one row height so that they
abut. The row holds NOR2, inverter, p driver, divider, n driver, inverter and
NAND2, the last three mirrored, so that both driver drains meet on a short
metal2 plate over the divider. FRE crosses the row under the ground rail. The
driver source and drain bars are 0.8 um tall via1 arrays, to keep their
series resistance low. The layout is written by ``layout/build.tcl`` from the
same table as the schematics.

4 Results
---------

The figures below come from the window bench ``benches/outstage.sp``, run by
``signoff sim signoff/pulsegen.toml outstage --corner tt,ss,ff`` on the
extracted output stage (Magic extraction with wire capacitance and no wire
resistance, the sign-off default). The bench drives FFE low at 10 ns, FRE high 0.4 ns later
and SFE low 0.4 ns after that, with 50 ps edges, and returns the edges in the
same order 100 ps apart at 20 ns. OUT feeds a 1 nF DC block into 50 Ohm in
parallel with 1 pF. The peaks are taken on the load after the DC block.

The results per corner are listed in the following table.

====== ========= ========== ========== ========== =========== ============
Corner Idle OUT  Idle error Positive   Negative   Peak to     Return peak
                            peak       peak       peak
====== ========= ========== ========== ========== =========== ============
tt     900.2 mV  0.21 mV    104.7 mV   -118.4 mV  223.0 mV    0.12 mV
ss     900.2 mV  0.22 mV    97.9 mV    -97.1 mV   195.1 mV    0.12 mV
ff     900.2 mV  0.21 mV    106.6 mV   -143.6 mV  250.2 mV    0.12 mV
====== ========= ========== ========== ========== =========== ============

OUT idles within 0.3 mV of VDD/2, against the 50 mV that the architecture
allows, and both lobes are present at every corner. The return peak is the
largest excursion after the return edges, and shows that the falling trigger
edge opens no second window. The slow-corner amplitude meets the 1.3 times
target of section 2.

5 Hand calculation
------------------

Each lobe peak is checked against the driver width times its saturation
current per um at full gate and drain drive (Field notes, section 2: 191 uA/um
for pfet_01v8 and 505 uA/um for nfet_01v8 at tt), into 50 Ohm in parallel with
the 5 kOhm divider. The test ``tests/outstage_hand.test`` runs the bench at tt
on the extracted cell and requires the simulated peak to lie between 0.6 and
1.1 times the hand figure, with the right sign. A halved or doubled driver, or
a swapped sense, fails that window.

The comparison at tt is given in the following table, from the tt run of
section 4.

====== ============ =========== =======
Lobe   Hand figure  Simulated   Ratio
====== ============ =========== =======
pos    141.8 mV     104.7 mV    0.74
neg    -135.0 mV    -118.4 mV   0.88
====== ============ =========== =======

The simulated lobes fall short of the hand figures because the drivers see
about 0.8 V across them during a lobe, not the 1.8 V at which the saturation
currents were taken, and the p driver loses more to that than the n driver.

6 Extraction
------------

Sign-off extracts the cells with coupling capacitance and no wire resistance.
A run of the same command with ``parasitics = "rc"`` set for the output stage
gave 197.6 mV at tt, 174.7 mV at ss and 219.8 mV at ff. That extraction places
about 190 Ohm of local interconnect between each driver finger and its metal1
strap, although the generator contacts the whole length of every strap, so it
overstates the series resistance of wide fingers. The slow-corner amplitude
still clears the 150 mV minimum by 16 % in that view. The row that will hold
the amplitude is measured on the whole generator, which is not built yet.
