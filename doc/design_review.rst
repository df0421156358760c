==========================================
Monocycle generator design review findings
==========================================

1 Design
========

The block is a CMOS monocycle generator on SKY130 for near-field UWB radar
imaging. A tapered chain sharpens the trigger at node AB, and three edge paths
(FFE, FRE and SFE) leave it. Two tunable delay cells time FRE and SFE, each
with a ramp compared against VTUNE by a differential pair. A NOR gate opens
the positive window, a NAND gate opens the negative window, and a push-pull
driver turns the two windows into one DC-free monocycle on OUT.

Of the parts that the findings touch, the output stage with both driver
inverters and the device table are built in the current work. The rest of
the block, the other benches and the sizer are not built yet.

2 Findings
==========

Table 1 lists each finding of the design review of the architecture with its
failing case, severity, fix and the test or run that covers it.

.. list-table:: Table 1. Design review findings
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The first architecture drove the driver NMOS straight from
       NAND(FRE, SFE), which is high outside the negative window, so the
       NMOS pulled OUT from 0.9 V
       down to a few mV at idle and fought the PMOS in the positive window
       (about 70 mV to 84 mV at the load). The swing was about 90 mV to
       120 mV against the 150 mV minimum, and the negative window gave
       +9 mV instead of a negative lobe.
     - High
     - One inverter is placed between the NAND and the NMOS gate, matched in
       delay to the inverter between the NOR and the PMOS. Both driver
       devices are then off at idle, and OUT must rest within 50 mV of
       VDD/2 (the architecture, section 1.2).
     - The outstage bench, which reports the idle level of OUT and both lobe
       peaks at tt, ss and ff on the extracted output stage. The monocycle
       bench (amplitude and net area at every corner) is not built yet.
   * - R2
     - Ramp 2 was started from the FRE chain output, so the decision time of
       pair 2 and the whole SFE chain sat inside the negative lobe with
       nothing to cancel them. With a delay of K + R V, a ratio of 1.5 needs
       R of at least 5K/3 and a delay at 1.2 V of at least 3K, a two-stage
       chain alone gives about 0.25 ns at tt and 1.6 ns at ss with 1.2 V,
       and the first budget table gave 0.92/0.62 = 1.48 at tt with no chain.
     - High
     - Cell 2 starts from the restored output of cell 1, ahead of the FRE
       chain, and the fixed delays are matched in pairs so that each lobe is
       one ramp crossing time from a pedestal (the architecture, sections 1
       and 3). The sizer refuses a predicted ratio below 1.7 at any corner
       and a predicted duration above 1.3 ns at ss with 1.2 V.
     - The monocycle bench (tuning_ratio at ff, duration at ss) and a sizer
       test that a target outside the window is refused are not built yet.
   * - R3
     - At ss and 85 C an nfet_01v8 needs 0.68 V of gate-source voltage at
       20 uA and 0.89 V at 200 uA, so with VTUNE at 0.6 V the tail node
       would have to sit below ground. The tail collapses, the pair flips
       near 0.8 V of ramp whatever VTUNE is, and the ratio drops below 1.5,
       while a PMOS pair fails the same way at the top of the span.
     - High
     - VTUNE passes through a resistive level shift and the ramp pedestal
       is raised by the same amount, or the pair uses complementary devices.
       Characterisation adds the gate-source voltage of each pair device at
       the pair's current density per corner, and the sizer refuses a design
       whose common-mode range misses VDD/3 to 2 VDD/3 at any corner (the
       architecture, section 1.3).
     - The monocycle bench at both ends of the span at ss and ff and a
       sizer test of the common-mode refusal are not built yet.
   * - R4
     - Fed by the 5 ns trigger edge, a first stage of Wn 1 um and Wp 2 um
       switches in 200 ps on the rising trigger and 397 ps on the falling
       one with a 621 ps output fall, and the next stage takes 167 ps
       instead of 67 ps at tt. A linear slope term fitted on sharp edges
       predicts about 660 ps to 770 ps for the first stage (+230 %), and a
       step model predicts -18 ps, so delay_agreement fails on the clean
       design and the fault that swaps Reff,p and Reff,n cannot be caught.
     - High
     - Characterisation adds, per P/N ratio and edge at tt, the switching
       threshold and tables of delay and output transition against input
       transition from 30 ps to 5 ns. The sizer passes each predicted output
       transition on to the next stage, keeps delays signed and takes the
       error as \|predicted - simulated\| / \|simulated\| (the architecture,
       section 4).
     - The stagedelay bench (delay_agreement at tt), the characterisation
       tables and a sizer test of the first two taper stages against one
       ngspice run are not built yet.
   * - R5
     - Planted in the sizing step, the quarter-width driver NMOS makes the
       sizer's own prediction at ss (about 122 mV) trip its refusal, so the
       build exits non-zero and sign-off counts a crash instead of a catch.
       Planted in the xschem writer only, it leaves the layout at full width
       and LVS fails in place of the amplitude row.
     - Medium
     - The cut is made in the device table as it is written, after the
       sizer's check, and the fault's build remakes the schematics, netlist
       and layout from that table (the architecture, section 9). Every
       patched copy must build with exit 0.
     - The device table is built and its reader has its own tcltest cases.
       The fault entry, which must fail spec:amplitude at tt and ss, and the
       test that each patched copy builds are not built yet.
   * - R6
     - With a mirror-loaded pair whose output is the drain on the VTUNE side,
       a shorted tail still lets the output flip when the ramp reaches VTUNE,
       so the ratio stays near 1.65 and the fault goes unseen. With a PMOS
       pair the short kills FRE, and a metrics script that crashes on the
       missing lobe gives no catch either.
     - Medium
     - The pair output is taken single-ended from the ramp-side drain with a
       resistor or diode load, so a shorted tail leaves a fixed trip point
       or none, and the lobe stops tuning or disappears (the architecture,
       section 1.3). A missing lobe has a width of 0 and a ratio of 0, which
       fails the row without a crash (the architecture, section 6).
     - The tail-short fault entry (must fail spec:tuning_ratio, run once on
       the patched copy before it is committed) and a metrics test on a
       waveform with one lobe missing are not built yet.
