# imaging-pulse-sizer

imaging-pulse-sizer is an on-chip impulse source for near-field ultra-wideband radar imaging, together with the Tcl tools that size and draw it for each process kit. The circuit is a CMOS monocycle generator. A tapered inverter chain sharpens the square-wave trigger, three edge paths produce a first falling edge (FFE), a first rising edge (FRE) and a second falling edge (SFE), two differential-pair delay cells set the timing of the movable edges from a DC tuning voltage, and a NAND/NOR output stage merges the three edges into one DC-free monocycle. SKY130 at 1.8 V is signed off first, SG13G2 at 1.2 V follows.

## 1 Status

The characterisation benches measure the device figures of both kits at tt, ss and ff into committed tables under `char/`, which CI measures again and compares within 1 % (`doc/characterisation.rst`). From those tables the sizer sizes the output stage, the trigger taper, the three edge chains, the two tunable delay cells and their bias for SKY130 and SG13G2, and writes the device table, the xschem schematics and symbols and the netlists of both kits (`doc/sizer.rst`, `doc/delay_cell.rst`). The SKY130 output stage and the chains cell pass DRC, LVS and parasitic extraction under sign-off, both extracted with wire resistance. Every chain stage meets the specification's delay agreement with the sizer at tt (worst stage 14.7 %), and the output stage is held by own rows: the positive lobe comes first, OUT idles within 50 mV of VDD/2 (also at three sigma of ten mismatch samples), and edges that return in order 50 ps apart leave the load quiet (`doc/output_stage.rst`). The delay cells and their bias run on the schematic on their own bench, VTUNE driven through 10 kOhm, and meet own rows for the crossing-time ratio, the VTUNE pin error and the sizer's prediction at tt, ss and ff. The sizer also writes the whole generator, `pulsegen`, for both kits. Its monocycle bench sweeps VTUNE over five span points at tt, ss and ff, and a waveform script computes every figure of the specification from the run (`doc/monocycle.rst`). On the SKY130 schematic every binding row and every own row is met. A mismatch bench runs the generator at both span ends with fixed seeds, ten samples in sign-off and 200 at each corner in a study made once (`doc/mismatch.rst`). Two planted faults act on the whole generator, a driver NMOS cut to a quarter and a shorted pair tail, and sign-off catches both. The SG13G2 configuration runs every row of that kit on its schematic beside the SKY130 one, all as stretch rows. The layout of the delay cells, the bias and the whole generator is not built yet. Every part that is not built, and every specification row that is not met, is listed in `signoff/pending`.

The cells that exist are listed in the following table.

| Cell                | Function                                                  | Ports                          |
|---------------------|-----------------------------------------------------------|--------------------------------|
| pulsegen_nor2_os    | NOR2 that opens the positive window                       | A B Y VDD VSS                  |
| pulsegen_nand2_os   | NAND2 that opens the negative window                      | A B Y VDD VSS                  |
| pulsegen_inv_osp    | inverter from the NOR2 to the driver PMOS                 | A Y VDD VSS                    |
| pulsegen_inv_osn    | inverter from the NAND2 to the driver NMOS                | A Y VDD VSS                    |
| pulsegen_outstage   | output stage with drivers and the mid-rail divider        | FFE FRE SFE OUT VDD VSS        |
| pulsegen_chains     | taper from TRIG to AB, and the FFE, FRE and SFE chains     | TRIG D1 D2 AB FFE FRE SFE VDD VSS |
| pulsegen_inv_N_P    | chain and taper inverter of n width N and p width P (um)  | A Y VDD VSS                    |
| pulsegen_bias       | reference, mirrors, pedestal and the VTUNE divider        | VTUNE VX NB PB V0 VDD VSS      |
| pulsegen_delay1, pulsegen_delay2 | tunable delay cells of the FRE and SFE edges | IN OUT VX NB PB V0 VDD VSS |
| pulsegen            | the whole generator                                       | TRIG VTUNE OUT VDD VSS         |

## 2 Use

On a fresh machine with the tools below on PATH and `PDK_ROOT` pointing at the process kits, two commands are needed.

    make         # builds the SKY130 netlists and layouts and signs them off
    make test    # the project's own tests (tcltest and pytest), the characterisation compare, then the same build and sign-off, exactly as CI runs them
    make char    # runs the characterisation benches again and replaces the committed tables
    make views   # sizes both kits at the default target and replaces the committed device tables and xschem views

`make` writes everything it builds under `build/`. `make kits` sizes both kits and writes their schematics, symbols and netlists, and `make size KIT=ihp-sg13g2 TARGET=0.6` runs the sizer alone for one kit and another target (`tclsh sizer/sizer.tcl -target 0.6 -out DIR ihp-sg13g2`). The stage-delay bench runs with `signoff sim signoff/pulsegen.toml stagedelay --corner tt`. The output-stage bench runs on the extracted cell with `signoff sim signoff/pulsegen.toml outstage --corner tt` (or ss, ff), with wire resistance by default and without it when `-D parasitics=c` is added. The delay-cell bench runs on the schematic with `signoff sim signoff/pulsegen.toml delaycell --corner tt,ss,ff --schematic`, and on SG13G2 with `signoff sim signoff/pulsegen_sg13g2.toml delaycell --corner tt --schematic`. The monocycle bench of the whole generator runs on the schematic with `signoff sim signoff/pulsegen.toml monocycle --corner tt,ss,ff --schematic` (SG13G2: `signoff/pulsegen_sg13g2.toml`). It writes its waveforms into its run folder, and `python3 benches/monocycle_metrics.py RUNFOLDER` prints the figures of such a folder again. The mismatch bench runs with `signoff sim signoff/pulsegen.toml mismatch --corner tt --samples 10` (its post step is the same script, which reads the two span ends from the stimulus that the deck writes), and `make mismatch-study` runs 200 samples at tt, ss and ff and writes their distribution into `doc/mismatch_study.rst`. `make test` runs sign-off on `signoff/pulsegen.toml` and then on `signoff/pulsegen_sg13g2.toml`.

## 3 Tools

The flow needs the following programs. `.ci/run` stops with a message naming any that is missing, and installs the Tcl and make packages from Debian where they are absent.

| Program  | Use                                                        |
|----------|------------------------------------------------------------|
| signoff  | the project's sign-off command (DRC, LVS, extraction, benches against the specification) |
| magic    | layout generation through the kit's device generators      |
| netgen   | LVS, called by signoff                                     |
| xschem   | schematics and netlists in batch mode                      |
| ngspice  | simulation, called by signoff, the benches and the characterisation |
| openvaf  | the behavioural model, once it exists                      |
| tclsh    | the characterisation driver, the sizer, the writers, the mismatch study and the tests (tcltest) |
| python3  | the waveform metrics of the monocycle bench and their tests, with numpy, scipy and pytest |

The Python packages are the ones that the statement of work names (numpy and scipy) and pytest for their tests, at the versions pinned in `requirements.txt`. `.ci/run` installs them from the Python package index when they are missing, since the index serves all three.

Sign-off is the machine's `signoff` command, configured by `signoff/pulsegen.toml` and `signoff/pulsegen_sg13g2.toml`, which include the specification's locked limits in `signoff/pulsegen.limits.toml` and `signoff/pulsegen_sg13g2.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows that stand in `signoff/pending`, which CI prints at the end of every run.

## 4 Layout of the repository

| Folder   | Contents                                                         |
|----------|------------------------------------------------------------------|
| char/    | characterisation benches, their driver and the tables per kit    |
| sizer/   | sizer, delay model, kit files, generated device tables and stage predictions, table reader, xschem writer and netlister |
| xschem/  | generated schematics and symbols per kit                         |
| layout/  | Magic Tcl generator of the cells                                 |
| benches/ | bench decks and the waveform metrics script                      |
| signoff/ | sign-off configuration, locked limits and the pending list       |
| doc/     | datasheet sections and the design review table                   |
| tests/   | tests, with own inputs in tests/cases and patches in tests/faults |
