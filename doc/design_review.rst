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
inverters, the characterisation benches with their tables, the sizer's delay
model with the output stage, taper and edge chains it sizes, the chains
layout, the stage-delay bench, the delay cells and bias on the schematic
with their bench, the whole generator on the schematic with its monocycle
and mismatch benches and waveform metrics, the SG13G2 configuration, and the
quarter-width and tail-short faults are built in the current work. The
delay-cell layout and the layout of the whole generator are not built yet.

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
     - The outstage bench on the output stage extracted with wire
       resistance, at tt, ss and ff, with the own rows outstage_idle (OUT
       within 50 mV of VDD/2), outstage_idle_mc (mean and three sigma of 10
       mismatch samples) and outstage_lobe_order (positive lobe first), and
       tests/outstage_hand.test, which requires the first lobe positive and
       the second negative. The monocycle bench of the whole generator
       measured an amplitude of at least 207.8 mV and an idle error within
       0.02 mV at every span point at tt, ss and ff on the schematic (row
       idle_error), with net areas of 4 % to 47 % (Monocycle generator,
       section 5).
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
     - The sizer predicts each lobe from the sized delay cells and refuses
       a design outside the window (Delay cells, section 3).
       ``tests/sizer_cells.test`` refuses predicted ratios of 1.69 and a
       duration of 1.31 ns and accepts 1.70 and 1.30 ns, refuses targets
       2 ps past either end of the window with the computed limits and
       sizes targets 2 ps inside. The monocycle bench measured a tuning
       ratio of 2.24 at ff and a duration of 1.422 ns at ss with VTUNE at
       1.2 V on the schematic, both met (Monocycle generator, section 5),
       where the sizer predicted 1.158 ns.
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
     - The pair table of the characterisation (``char/*/pair.tab``, from
       ``make char``) gives the gate-source voltage of nfet_01v8,
       nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt and the SG13G2 low-voltage
       pair at every corner, and ``tests/char_methods.test`` holds one nfet
       and one pfet point of it to a diode-connected run. The sizer checks
       the tail and ramp-source headroom and the pedestal at every corner
       from that table, and ``tests/sizer_cells.test`` refuses a span from
       0.49 V that leaves ss alone 2 mV short of tail headroom. The
       delay-cell bench met a crossing ratio of at least 2.69 at tt, ss and
       ff on the schematic (Delay cells, section 5), and the monocycle
       bench a tuning ratio of at least 2.196 over the span at tt, ss and ff
       (Monocycle generator, section 5).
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
     - The transition and threshold tables of the characterisation
       (``make char``) are built for both kits, and
       ``tests/char_methods.test`` holds the table at the 5 ns trigger edge
       to a direct run of the Wn 1 um, Wp 2 um stage (212 ps against 218 ps
       on the rising trigger, 423 ps against 417 ps on the falling one, 621
       ps against 623 ps output fall). The sizer passes each predicted
       output transition on and corrects each step delay from the table
       (Sizer, section 2). The stagedelay bench holds every chain stage of
       the extracted chains cell at tt, and ``signoff run`` met
       delay_agreement at 14.7 %, worst on the first FFE stage (the first
       taper stage on the trigger edge 8.8 %). ``tests/sizer_taper.test``
       holds the first two taper stages to one ngspice run of their own
       within 25 % (174.4 ps against 159.1 ps and 108.3 ps against
       119.0 ps).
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
     - The fault nmos_quarter cuts the driver NMOS to a quarter of its
       width (and its fingers from 3 to 1) in the device-table writer,
       after the sizer's checks, and its build ``make kits layout`` remakes
       the table, schematics, netlists and layout of both kits.
       ``tests/faults.test`` builds every patched copy and requires exit 0.
       Under ``signoff run signoff/pulsegen.toml`` the fault is caught by
       spec:amplitude on the monocycle bench: 135.8 mV at tt, 117.2 mV at
       ff (Monocycle generator, section 7). Unlike the architecture's
       estimate, ff fails as well.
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
     - The delay cells take the pair's output from the ramp-side drain with
       a res_high_po load (Delay cells, section 1). The fault tail_short
       ties the tail of cell 1's pair to VSS in the schematic writer (the
       layout half waits for the delay-cell layout). Run once on the
       patched copy and then under ``signoff run
       signoff/pulsegen.toml``, the pair never trips, no pulse is left
       (under 0.01 mV), and spec:tuning_ratio fails at 0 at tt, ss and ff
       (Monocycle generator, section 7). ``tests/test_monocycle_metrics.py``
       gives a tuning ratio of 0 and no crash on waveforms with the negative
       lobe missing at one end and at both ends of the span.
   * - R7
     - A level-shift divider of about 12 kOhm from VTUNE to VDD draws its
       current out of the pin. Through a 10 kOhm source, settings of 0.6 V
       and 1.2 V become 1.15 V and 1.47 V at the pin, and the duration ratio
       falls to about 1.28 while every row still passes on a bench that
       holds VTUNE with an ideal source.
     - High
     - VTUNE is a high-impedance input. The divider is about 2 MOhm of
       res_xhigh_po with its tap decoupled by a MIM capacitor, every bench
       drives VTUNE through 10 kOhm, and the pin error must stay within
       10 mV (the architecture, section 1.3).
     - The divider is 17 segments of res_xhigh_po, about 2.0 MOhm, with a
       1.5 pF MIM on its tap. The delay-cell bench drives VTUNE through
       10 kOhm, and the row delaycell_vtune_error met at most 7.06 mV (ff,
       0.6 V) on the schematic (Delay cells, section 5). The monocycle
       bench drives VTUNE through 10 kOhm, takes the tuning ratio at the
       source setting, and met its vtune_error row at 7.06 mV (ff, 0.6 V) on
       the schematic of the whole generator (Monocycle generator,
       section 5).
   * - R8
     - On the falling trigger edge a FRE that falls 20 ps before FFE rises
       opens a window too short to move OUT by 10 %, so no row sees it,
       while mismatch can widen it into a second pulse.
     - High
     - The monocycle and mismatch benches measure the return spacing at the
       NOR and NAND inputs, and an own row fails below 50 ps. A return edge
       that never comes gives minus one trigger period, never an exit (the
       architecture, sections 1.1 and 6).
     - The outstage bench plays returns in order 50 ps apart (row
       outstage_return_quiet, at most 10 % of peak) and reversed by 50 ps to
       150 ps (Output stage, section 5: a 50 ps reversal moves OUT by
       0.16 mV, a 100 ps one gives a second pulse). The sizer prints its
       predicted return spacings at every corner, and
       ``tests/sizer_cells.test`` holds them to 50 ps at both span ends.
       The delay-cell bench measured each cell's return at 2.8 ns or more.
       The monocycle bench measures the return spacing at the NOR and NAND
       inputs at every span point, and its return_spacing row met 2146 ps
       at least (ff) on the schematic (Monocycle generator, section 5).
       ``tests/test_monocycle_metrics.py`` gives minus one period when FRE
       stays flat, without a crash, and a spacing just under and just over
       50 ps on either side of the limit. The mismatch bench measures it at
       both span ends in every sample (row return_spacing_mc): at least
       2578 ps in the ten samples of ``signoff run`` and in 200 samples at
       tt, at least 3596 ps in 200 at ss (Mismatch, sections 2 and 3). The
       tail-short fault run gives minus one period (-100000 ps) and its
       tuning ratio, with no exit.
   * - R9
     - The body of res_xhigh_po loses resistance at tens of volts, and
       ngspice settled on false operating points in whole-generator mismatch
       runs, with every figure wrong but plausible.
     - High
     - Pair loads and the output divider are drawn in res_high_po, every
       configuration sets noopiter, and an own row holds the largest node
       excursion outside the supplies (the architecture, section 3.1).
     - The output divider and the pair loads are drawn in res_high_po
       (Output stage, section 2, and Delay cells, section 1). Both
       configurations set noopiter, and the monocycle bench reports the
       largest node excursion outside the rails at each operating point
       (row op_excursion, at most 0.1 V), which was 0.000 V at every span
       point and corner on the schematic. The mismatch bench reports it in
       every sample (row op_excursion_mc), and it stayed at 0.000 V in the
       ten samples of ``signoff run`` and in the 200-sample study at tt and
       ss (Mismatch, section 3).
   * - R10
     - Under a layout fault only nets labelled in the top cell can be
       probed, so the return-spacing and stage-delay probes would void every
       fault run as a crash.
     - High
     - Every probed inner net carries a plain label on metal in the top
       cell, and a missing return edge gives a failing value (the
       architecture, section 7).
     - The chains cell labels every inner net that the stagedelay bench
       probes, and the Reff-swap fault, whose build remakes the layout, was
       caught by delay_agreement at 74.0 % rather than voided. The top
       layout and its return-spacing probes are not drawn yet.
   * - R11
     - A narrow-lobe amplitude predicted from the delay model moves with the
       Reff swap, so the faulted copy would trip the sizer's refusal and
       exit non-zero.
     - High
     - The narrowest allowed window comes from a measured window table of
       the output stage per corner, never from the delay model (the
       architecture, section 3).
     - The Reff-swap fault is built and its patched copy builds with exit
       0, since no refusal of the sizer reads Reff. The window table is not
       built yet.
   * - R12
     - The narrow-lobe guard rested on a schematic figure, while wire
       resistance in the output stage lowers the ss plateau to about 0.9 of
       the schematic value.
     - High
     - The driver target and the window table are both taken on the
       extraction with wire resistance (the architecture, sections 1.2 and
       3).
     - The sizer sizes the driver from a derating measured on that
       extraction, and tests/outstage_hand.test holds the ss amplitude
       between 195.0 mV and 214.5 mV in it (197.2 mV, Output stage,
       section 4). The monocycle bench runs on the schematic of the whole
       generator, which is not laid out yet.
   * - R13
     - A target short enough to test the ratio limit of 1.7 meets the
       amplitude guard first, so a test through a target passes for the
       wrong reason.
     - Medium
     - The window check is one procedure over predicted figures, each limit
       is tested alone just inside and just past, and a refusal names every
       limit that failed (the architecture, section 3).
     - The window procedure exists for the ratio and the ss duration
       limits, on stand-in lobes until the delay cells are sized, and
       ``tests/sizer.test`` tests it directly with the worst corner in
       both orders. The narrow-lobe limit is not built yet.
   * - R14
     - Sized from the smallest of three measured idle sigmas, the divider
       would leave three sigma near 62 mV in the whole generator.
     - Medium
     - The divider is sized from the largest sigma of the judged views with
       room for a 10-sample estimate, and the three-sigma row is judged on
       the mismatch bench too (the architecture, section 1.2).
     - The row outstage_idle_mc on the extracted output stage (28.2 mV) and
       the 10-sample runs of both views (sigma 9.4 mV extracted, 8.2 mV on
       the schematic, Output stage, section 6). On the whole generator the
       mismatch bench holds it at three sigma (row idle_error_mc): -24.8 mV
       to 26.0 mV in the ten samples of ``signoff run``, and -24.9 mV to
       25.9 mV in 200 samples at tt (Mismatch, sections 2 and 3).
   * - R15
     - The mismatch bench had no operating-point row, so a sample on a false
       operating point would pass and enter the 200-sample distribution.
     - Medium
     - The mismatch bench prints all four own figures for every sample, and
       the study reports a failed operating point as a failed sample (the
       architecture, section 6).
     - The mismatch bench prints op_excursion_v for every sample (row
       op_excursion_mc), and ``benches/mismatch_study.tcl`` keeps a sample
       past 0.1 V out of every other figure and lists it as failed, which
       ``tests/mismatch_study.test`` holds on cases just past and just
       inside the limit. No sample of the 200-sample study failed it.
   * - R16
     - A window table from the extraction with wire resistance exists only
       where there is a layout, so the SG13G2 build would stop on a missing
       table.
     - High
     - One window table per kit, each in the view where that kit's rows are
       judged (the architecture, section 3).
     - None yet. The SG13G2 configuration runs every row on the schematic
       in CI, but the window tables are not built.
   * - R17
     - A window table rebuilt by every build would move with the
       quarter-width and Reff-swap faults, and a random draw would be caught
       by a stale table.
     - High
     - Characterisation and window tables are committed inputs with their
       own make targets, and CI compares them on the unpatched tree only
       (the architecture, section 9).
     - The characterisation tables are committed inputs, compared on the
       unpatched tree only, and the Reff-swap and quarter-width faults size
       from them. The window tables are not built yet.
   * - R18
     - A target-level test of the short side meets the narrow-lobe limit
       before the ratio limit.
     - Medium
     - The ratio limit is tested on the window procedure, and a target just
       too short is refused naming the narrow-lobe limit (the architecture,
       section 3).
     - The ratio limit is tested on the window procedure
       (``tests/sizer.test``). The narrow-lobe limit is not built yet.
   * - R19
     - The mismatch bench's own rows were in no work order.
     - Medium
     - The window-table work adds the op_excursion and vtune_error rows on
       every mismatch sample and the three-sigma idle row (the
       architecture, section 6).
     - The mismatch bench has the rows return_spacing_mc,
       vtune_error_mc, idle_error_mc (three sigma, both signs) and
       op_excursion_mc, met in the ten samples of ``signoff run``
       (Mismatch, section 2). The output stage's own three-sigma idle row
       is outstage_idle_mc.
   * - R20
     - The crossover of the two driver paths is a difference of two paths
       of about 90 ps, so a hand estimate cannot tell -8 ps from +8 ps.
     - Medium
     - Each path's delay will be checked by hand, and the sign and scale
       will be checked on a copy with a gap of +159 ps.
     - None yet. The crossover figure of the output-stage bench is not
       built.
   * - R21
     - With every transistor in a closed ring of its own from the kit
       generator (guard 1), the flood fill from a pair device stops at that
       ring, so the ring check passes with the common ring removed.
     - High
     - The pair's units, dummies and tail are drawn with guard 0 inside
       the common ring, and the check requires one region bounded by tap,
       not reaching the outside (the architecture, section 7).
     - None yet. The delay-cell layout and the ring check are not built.
   * - R22
     - With a shorted tail the pair never trips, every delay measure fails
       and the ratio lines that use them void the run, which is a crash and
       not a catch.
     - High
     - A span point whose output never switches gets half the trigger
       period and a ratio of 0, and the fault is held by spec:tuning_ratio
       on the monocycle bench (the architecture, section 1.3).
     - ``tests/delaycell_bench.test`` runs the delay-cell bench's sweep on
       a stand-in cell that never switches and gets 50000 ps at every point
       and a crossing ratio of 0 without a failed run. The faulted copy's
       run is not built yet.
   * - R23
     - With a fixed part of 0.15 ns and lobes held at 1.7, the whole cell
       delays give a ratio of 1.31, so a cell delay ratio of 1.7 fails
       designs that the sizer accepts.
     - Medium
     - The delay-cell bench holds the crossing part (delay less the
       predicted fixed part) to 1.7 and prints the whole delays beside it
       (the architecture, section 1.3).
     - Rows delaycell1_ratio and delaycell2_ratio hold the crossing part to
       1.7 on the schematic (at least 2.69), beside whole-delay ratios of
       1.86 (Delay cells, section 5). ``tests/delaycell_bench.test`` shows
       the fixed part taken off both delays. The extraction is not built.
   * - R24
     - Two 2 MOhm dividers in parallel turn the prototype's pin errors of
       6.0, 5.2 and 7.0 mV into 12.0, 10.4 and 14.0 mV while each cell's
       own bench passes.
     - Medium
     - One divider and its tap capacitor sit in the bias cell, which a
       delay-cell bench instantiates with the cell (the architecture,
       section 1.3).
     - The divider is drawn once, in pulsegen_bias, and the delay-cell
       bench runs both cells on it: at most 7.06 mV through 10 kOhm. The
       vtune_error row of the monocycle bench is not built yet.
   * - R25
     - The sizer adds 6.0 ps to a rising and 4.5 ps to a falling stage for
       SKY130 wire resistance, which alone is 23 % of the last FRE stage on
       the capacitance-only SG13G2 view.
     - Medium
     - The SG13G2 kit file sets that term to zero until the kit has a
       layout (the architecture, section 10).
     - None yet. The SG13G2 kit file still carries the SKY130 term, and the
       SG13G2 stage-delay row and pre-layout netlists are not built.
   * - R26
     - The 0.2 ns between the sizer's 1.3 ns hold and the 1.5 ns limit was
       spent before the wire estimate's error. Three sigma of mismatch
       (0.12 ns), a 5 % prediction error (0.065 ns) and a ramp extracted at
       3 fF against a 2 fF estimate (26 ps at ss, top of the span) give
       1.511 ns.
     - High
     - The hold moves to VDD 1.71 V, every estimated net (inner nets and
       ramps included) is compared with its extraction, and the estimate is
       corrected where the summed effect passes 30 ps (the architecture,
       sections 3 and 7).
     - None yet. The sizer holds its window at 1.8 V only, and no cell of
       the delay path is extracted.
   * - R27
     - Figures that sit near zero never settle within 0.5 % of themselves,
       and a 5 ps largest step quadruples a run, which takes about 80
       SKY130 span-point runs to 33 minutes on 2 cores.
     - High
     - Accuracy is judged within 0.5 % of the value or of the row's limit,
       against a 2.5 ps reference run made once, reached by the cheapest
       means and costed against the run budget (the architecture, sections
       6 and 12).
     - None yet. No reference run or accuracy table exists.
   * - R28
     - The sizer held its window at 1.8 V while binding own rows sit at
       1.71 V. A design held to 1.3 ns at 1.8 V gives about 1.357 ns at
       1.71 V at ss, and the driver loses about 10 %, so the 165 mV window
       falls to about 150 mV.
     - High
     - The sizer predicts and holds every window limit at 1.71 V as well,
       and the window table carries 1.71 V entries (the architecture,
       sections 1.5 and 3).
     - None yet. The 1.71 V rows, the window tables and the sizer's 1.71 V
       prediction are not built.
   * - R29
     - signoff fails a binding row whose layout is missing, so SG13G2
       binding own rows stay pending through this release, and the locked
       pending list had no pattern for an SG13G2 fault not caught yet.
     - Medium
     - Kept, because the stretch-only form leaves an open error row as
       well and the next-release rows hold the release already. The locked
       pending list allows ``pulsegen_sg13g2:faults:*`` (the architecture,
       section 10).
     - The SG13G2 configuration holds the own binding rows
       duration_binding, amplitude_binding and tuning_ratio_binding, listed
       pending while the kit has no layout. ``signoff run
       signoff/pulsegen_sg13g2.toml`` runs its spec check and catches both
       of its faults on them: tail_short by a tuning ratio of 0 at every
       corner, nmos_quarter by 124.5 mV at ss.
   * - R30
     - Each 1.71 V run solves its own operating point, and those runs did
       not hold op_excursion, so a false point there would pass quietly.
     - Low
     - The same runs hold op_excursion and return_spacing (the
       architecture, section 2).
     - None yet. The 1.71 V runs are not built.
   * - R31
     - With the bias between the cells, the tap's 27 um MIM puts 30 um or
       more of route on D1, 3 fF to 5 fF against a 1 fF estimate, unmatched
       in the positive lobe.
     - Low
     - The cells sit side by side with the bias beside them, and the
       decoupled tap net takes the long route (the architecture, section 7).
     - None yet. The top layout is not drawn.
   * - R32
     - SG13G2 rows are judged on the pre-layout netlists, whose gate edges
       are slower than the bare schematic's, so a window table read on the
       schematic is in the wrong view.
     - Low
     - That kit's window table comes from the pre-layout output-stage
       netlist (the architecture, section 10).
     - None yet. Neither the pre-layout netlists nor the window tables are
       built.
   * - R33
     - A ramp switch sized for a 39 mV drop is about 30/0.35 um and holds
       about 85 fC, five times what the ramp gathers over the narrowest ff
       lobe, and 2 % of it on the ramp moves the duration about 28 ps.
     - Low
     - The sizer bounds and models the injected share, or steers the ramp
       current into a dummy branch (the architecture, section 1.5).
     - None yet. The switch is still 2/0.35 um and the charge is not
       modelled.
