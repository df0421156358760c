Mismatch
========

1 Bench
-------

The mismatch bench ``benches/mismatch.sp`` (SG13G2:
``benches/mismatch_sg13g2.sp``) runs the whole generator on the body of the
monocycle bench, ``benches/monocycle.cir``, with the same trigger, the same
10 kOhm VTUNE source and the same load, and reads the trigger and the span
from the sizer's stimulus of the kit. It steps over the two ends of the
tuning span only (0.6 V and 1.2 V on SKY130), with a stride of one less than
the count of points, both inside one ngspice process, because a run keeps its mismatch sample across
alterparam and reset, so both ends see the same devices. The deck's second
method measures the duration and amplitude at the top of the span.

Sign-off draws one sample a run with a fixed seed for each sample number,
so sample N holds the same device offsets at every corner and in every run.
The metrics script runs as the post step, reads the two points from the
stimulus that the deck writes into its run folder, and prints the figures
of the monocycle bench for the two ends, each the worst of the two.
The nonlinearity is left out, since the line through two points meets both.

The rows held on this bench are listed in the following table. Sign-off
runs a row with samples at the typical corner, ten samples each.

================== ======================================= =================================
Row                Figure                                  Limit
================== ======================================= =================================
duration_mc        duration, both span ends                at most 1.5 ns, every sample
amplitude_mc       amplitude, both span ends               at least 150 mV, every sample
tuning_ratio_mc    least of the three span ratios          at least 1.5, every sample
return_spacing_mc  least return-edge spacing               at least 50 ps, every sample
vtune_error_mc     VTUNE pin against its source            at most 10 mV, every sample
idle_error_mc      OUT before the trigger, less VDD/2      mean and three sigma within 50 mV
op_excursion_mc    node distance outside the rails at the  at most 0.1 V, every sample
                   operating point
================== ======================================= =================================

The first three rows are the specification's, the last four the project's
own.

2 Sign-off results
------------------

The ten samples of ``signoff run signoff/pulsegen.toml`` at tt on the
schematic of the generator are summarised in the following table.

================== =========================== ============== ========
Row                Range of the ten samples    Worst sample   Limit
================== =========================== ============== ========
duration_mc        1.0808 ns to 1.1572 ns      9              1.5 ns
amplitude_mc       221.11 mV to 227.78 mV      1              150 mV
tuning_ratio_mc    2.1689 to 2.2481            3              1.5
return_spacing_mc  2578 ps to 3394 ps          2              50 ps
vtune_error_mc     5.93 mV to 6.05 mV          10             10 mV
idle_error_mc      -24.78 mV to 26.00 mV       three sigma    50 mV
op_excursion_mc    0 V in every sample         1              0.1 V
================== =========================== ============== ========

Every row is met. The generator is not laid out, so each row also stands in
``signoff/pending`` until it is met on the extraction.

3 Study of 200 samples
----------------------

The study runs 200 samples at tt, ss and ff (``make mismatch-study``, which
runs ``signoff sim signoff/pulsegen.toml mismatch --corner C --samples 200``
for each corner and then ``tclsh benches/mismatch_study.tcl
signoff/pulsegen.toml`` on the copied run folders). It was made once on the
committed views and is not part of CI. For every figure the tables give the
least, the mean, the sample deviation, the greatest, the worst sample for the
figure's limit, and the count of samples past it. A sample whose operating
point leaves the rails by more than 0.1 V is reported as failed and kept out
of every other figure. No sample did so.

The script holds no limit of its own. Each figure is judged against a row of
the configuration named first on its command line, which gives the limit,
whether it is a least, a greatest or a band, and whether the row is a stretch
row. A row that the configuration lacks, or one of another figure or unit,
stops the script. The rows are listed in the following table.

===================== =================
Figure                Row
===================== =================
``duration_ns``       duration_mc
``amplitude_mv``      amplitude_mc
``tuning_ratio``      tuning_ratio_mc
``return_spacing_ps`` return_spacing_mc
``vtune_error_mv``    vtune_error_mc
``idle_error_mv``     idle_error_mc
``op_excursion_v``    op_excursion_mc
``supply_ma``         supply_current
``ringing_pct``       ringing
``correlation``       correlation
``net_area_pct``      net_area
===================== =================

.. include:: mismatch_study.rst

Every binding figure is met in every sample at tt and ff. At ss, 8 of the 200
samples (4 %) run past the 1.5 ns duration limit at the top of the span, by at
most 31 ps (sample 199, 1.5314 ns). The ss duration has a mean of 1.4267 ns and
a sigma of 39 ps, so the nominal design leaves 1.9 sigma to the limit where 3
sigma would need a mean of 1.383 ns or less. The sign-off rows hold mismatch
at tt only, where the longest sample reaches 1.1782 ns, so no row sees this
loss. The tuning ratio at ss is 2.125 at least, well above 1.5, so the span
has room for a shorter top end, but the sizer's target was not changed here.
The failed samples stand in ``signoff/pending`` under duration_mc.

The same samples set the worst figures at every corner (sample 199 the
longest duration, sample 91 the least amplitude), as the seeds are fixed
per sample number. The idle error stays within -25.3 mV and 26.3 mV at three
sigma at every corner. The net area, a stretch row, spreads widely under
mismatch: 0.7 % to 39.9 % at tt and up to 124 % at ff, where one lobe
already leads by about 26 % in the nominal design (Monocycle generator,
section 2).

The least, greatest and worst sample of every row of the study, and the idle
error's three-sigma band, agree with the summary that ``signoff sim`` prints
for the same runs (``build/study/tt.log`` and its neighbours), which reads the
same post-step figures. The figures themselves come from the metrics script.
Its agreement with the deck's own measures at the top of the span is not
tabulated by the study, so no figure of it is given for the study. On the
monocycle bench the same comparison is held at mid-span at every corner by
the rows duration_check and amplitude_check.

4 SG13G2
--------

The SG13G2 configuration runs the same bench at 1.2 V over the 0.4 V to
0.8 V span, with every row a stretch row. The ten samples of ``signoff run
signoff/pulsegen_sg13g2.toml`` at tt are summarised in the following table.

================== =========================== ========
Row                Range of the ten samples    Limit
================== =========================== ========
duration_mc        1.1371 ns to 1.2458 ns      1.5 ns
amplitude_mc       236.66 mV to 243.87 mV      150 mV
tuning_ratio_mc    1.9881 to 2.0317            1.5
return_spacing_mc  3399 ps to 3985 ps          50 ps
vtune_error_mc     6.06 mV to 6.11 mV          10 mV
idle_error_mc      -54.22 mV to 46.85 mV       50 mV
op_excursion_mc    0.0001 V in every sample    0.1 V
================== =========================== ========

The idle error misses its stretch row on the low side at three sigma, with
a sigma about twice that of SKY130. The SG13G2 output divider is set by the
kit file at two segments of 1.6 um (SKY130 two of 4.85 um), and the cause of
the wider spread was not traced.
