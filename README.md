# imaging-pulse-sizer

imaging-pulse-sizer is an on-chip impulse source for near-field ultra-wideband radar imaging, together with the Tcl tools that size and draw it for each process kit. The circuit is a CMOS monocycle generator. A tapered inverter chain sharpens the square-wave trigger, three edge paths produce a first falling edge (FFE), a first rising edge (FRE) and a second falling edge (SFE), two differential-pair delay cells set the timing of the movable edges from a DC tuning voltage, and a NAND/NOR output stage merges the three edges into one DC-free monocycle. SKY130 at 1.8 V is signed off first, SG13G2 at 1.2 V follows.

## 1 Status

The characterisation benches measure the device figures of both kits at tt, ss and ff into committed tables under `char/`, which CI measures again and compares within 1 % (`doc/characterisation.rst`). From those tables the sizer sizes the output stage, the trigger taper, the three edge chains, the two tunable delay cells and their bias for SKY130 and SG13G2, and writes the device table, the xschem schematics and symbols and the netlists of both kits (`doc/sizer.rst`, `doc/delay_cell.rst`). The SKY130 output stage and the chains cell pass DRC, LVS and parasitic extraction under sign-off, both extracted with wire resistance. Every chain stage meets the specification's delay agreement with the sizer at tt (worst stage 14.7 %), and the output stage is held by own rows: the positive lobe comes first, OUT idles within 50 mV of VDD/2 (also at three sigma of ten mismatch samples), and edges that return in order 50 ps apart leave the load quiet (`doc/output_stage.rst`). The delay cells and their bias run on the schematic on their own bench, VTUNE driven through 10 kOhm, and meet own rows for the crossing-time ratio, the VTUNE pin error and the sizer's prediction at tt, ss and ff. The bias cell alone runs on a settling bench, where the divider's tap comes within 1 % of a VTUNE step across the span in 4.14 us at ss, under the 5 us of its own row. The sizer also writes the whole generator, `pulsegen`, for both kits. Its monocycle bench sweeps VTUNE over five span points at tt, ss and ff, and a waveform script computes every figure of the specification from the run (`doc/monocycle.rst`). On the SKY130 schematic every binding row and every own row is met. With the laid-out chains and output stage extracted, the amplitude fails at the bottom of the span at tt and ff. A mismatch bench runs the generator at both span ends with fixed seeds, ten samples in sign-off and 200 at each corner in a study made once (`doc/mismatch.rst`). Two planted faults act on the whole generator, a driver NMOS cut to a quarter and a shorted pair tail, and sign-off catches both. The SG13G2 configuration runs every row of that kit on its schematic beside the SKY130 one. Its locked rows are stretch rows, and three own binding rows hold the specification's duration, amplitude and tuning ratio, on which sign-off catches both faults. The layout of the delay cells, the bias and the whole generator is not built yet. Every part that is not built, and every specification row that is not met, is listed in `signoff/pending`.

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

On a fresh machine with the tools below on PATH and `PDK_ROOT` pointing at the process kits, `make test` runs exactly what CI runs, and `make` alone builds and signs off. Everything is built under `build/`. The make targets are listed in the following table.

| Target                 | Action                                                                                                   |
|------------------------|----------------------------------------------------------------------------------------------------------|
| `make`                 | builds the netlists of both kits and the SKY130 layouts, and runs sign-off on both configurations        |
| `make test`            | the own tests (tcltest and pytest), the characterisation compare, then the same build and sign-off        |
| `make kits`            | sizes both kits and writes their schematics, symbols and netlists                                        |
| `make size`            | the sizer alone for one kit and target, e.g. `make size KIT=ihp-sg13g2 TARGET=0.6`                       |
| `make views`           | sizes both kits at the default target and replaces the committed device tables, stimulus includes and xschem views |
| `make char`            | runs the characterisation benches again and replaces the committed tables                                |
| `make mismatch-study`  | 200 mismatch samples at tt, ss and ff, written into `doc/mismatch_study.rst`                             |
| `make draws`           | builds each size-draw case of `tests/cases/draws` in its own folder and runs the monocycle and settling benches on it and on the default build (Monocycle generator, section 9) |
| `make ramp-share`      | measures the ramp gate share of both kits over four ramp capacitor sides (Tunable delay cells and bias, section 2) |
| `make derating`        | measures the lobe derating of both kits on their committed output stages (Sizer, section 3.1)            |

The last four are run by hand and are not part of `make test`, and none of them changes a kit file. The sizer can also be run directly, as `tclsh sizer/sizer.tcl -target 0.6 -out DIR ihp-sg13g2`.

Each bench runs alone through `signoff sim`, as listed in the following table for SKY130. The SG13G2 benches run the same way with `signoff/pulsegen_sg13g2.toml` and `--schematic`, as that kit has no layout yet.

| Bench      | Command                                                                    | View                                          |
|------------|----------------------------------------------------------------------------|-----------------------------------------------|
| stagedelay | `signoff sim signoff/pulsegen.toml stagedelay --corner tt`                 | chains and output stage, extracted            |
| outstage   | `signoff sim signoff/pulsegen.toml outstage --corner tt,ss,ff`             | output stage, extracted with wire resistance, or without it with `-D parasitics=c` |
| divider    | `signoff sim signoff/pulsegen.toml divider --corner tt`                    | output stage, extracted                       |
| delaycell  | `signoff sim signoff/pulsegen.toml delaycell --corner tt,ss,ff --schematic`| delay cells and bias, schematic               |
| settling   | `signoff sim signoff/pulsegen.toml settling --corner tt,ss,ff --schematic` | bias cell, schematic                          |
| monocycle  | `signoff sim signoff/pulsegen.toml monocycle --corner tt,ss,ff --schematic`| whole generator, schematic                    |
| mismatch   | `signoff sim signoff/pulsegen.toml mismatch --corner tt --samples 10`      | whole generator, schematic                    |
| rampshare  | run by `make ramp-share` on its own netlists                               | delay cells and bias, schematic               |

The monocycle and mismatch benches write their waveforms and the stimulus they ran into each run folder, and `python3 benches/monocycle_metrics.py RUNFOLDER` prints the figures of such a folder again. The span, the trigger and the pulse window of every bench come from the sizer's stimulus include, `sizer/KIT.stimulus`.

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

The Python packages are numpy and scipy for the waveform metrics and pytest for their tests, at the versions pinned in `requirements.txt`. `.ci/run` installs them from the Python package index when they are missing, since the index serves all three.

Sign-off is the machine's `signoff` command, configured by `signoff/pulsegen.toml` and `signoff/pulsegen_sg13g2.toml`, which include the specification's locked limits in `signoff/pulsegen.limits.toml` and `signoff/pulsegen_sg13g2.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows that stand in `signoff/pending`, which CI prints at the end of every run.

## 4 Layout of the repository

| Folder   | Contents                                                         |
|----------|------------------------------------------------------------------|
| char/    | characterisation benches, their driver and the tables per kit    |
| sizer/   | sizer, delay model, kit files, generated device tables and stage predictions, table reader, reader of the configuration's specification rows, xschem writer and netlister |
| xschem/  | generated schematics and symbols per kit                         |
| layout/  | Magic Tcl generator of the cells                                 |
| benches/ | bench decks and the waveform metrics script                      |
| signoff/ | sign-off configuration, locked limits and the pending list       |
| doc/     | datasheet sections and the design review table                   |
| tests/   | tests, with own inputs in tests/cases and patches in tests/faults |
