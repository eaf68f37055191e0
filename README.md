# roundloop-modulator

roundloop-modulator is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 1.8 V devices, for the baseband of a low-IF receiver. It samples at 16 MHz and is read in a 200 kHz band (oversampling ratio 40), from a 1.62 to 1.98 V supply over -40 to 85 C. Both integrators use the gain-enhanced current-mirror OTA with a switched-capacitor CMFB and a class-AB output.

```
 inp,inn -> [Cs1,Cf1] -> OTA1 + Ci1 -> [Cs2,Cf2] -> OTA2 + Ci2 -> comparator + SR latch -> dout
                 ^                                        |              |
                 +---- Cg (resonator, crosswise) <--------+         DAC select -> Cf1, Cf2
 clk -> clock generator -> switches, CMFB, comparator
 bias (constant-gm, start-up) -> OTA1, OTA2      reference ladder -> vcmo, vcmi
```

Every block is transistors and kit devices. The leaf cells (ota, comparator, clockgen, tgate, dacsel, bias, refladder) are xschem schematics in `xschem/`, and the two integrators and the top level are SPICE in `spice/`. The ota, the core of both integrators, is drawn: layout/ota.tcl places and wires the kit's devices in Magic, and the ota's rows run on the netlist extracted from that layout (doc/ota_layout.png). The benches in `benches/` are plain ngspice decks with Tcl measurement scripts. The real-number model of the loop (model/sdm.sv, SystemVerilog run by Icarus) takes its parameters from the block benches at each corner. The OTA's sizing and the limit on its gain enhancement are in doc/ota_design.rst, and doc/datasheet.rst is the reference manual.

## Results

The table gives the figures of the CI run of 2026-12-25, `bash .ci/run` on a clean clone with an empty HOME, whose whole sign-off run `signoff run signoff/modulator.toml` ended SIGNOFF OPEN with ota_offset as its only failing row. Its circuit is the one in this tree: the balanced layout of the ota, every ota branch at 1.25 times the current of the first drawn core, and the CMFB pull-downs M17 and M18 at 2.8/2 um. The ota's rows are on the netlist extracted from its layout ("extracted"), the other cells on their schematics, and the model rows from the real-number model ("model"). "Transistors" is the whole modulator with the extracted ota and the other cells' schematics. The typical figure is at tt (1.8 V, 27 C), the worse of the two inputs where a row has both. The worst figure is the lowest or highest over the corners of the row (tt, ss_hot, ss_cold, ff_cold, or those that the row names), and over the samples for a mismatch row.

| Row | Limit | Source | Typical | Worst (corner) | Margin | State |
|---|---|---|---|---|---|---|
| OTA DC gain | at least 45 dB | extracted | 51.1 dB | 50.5 dB (ss_hot) | 5.5 dB | met |
| OTA DC gain over 10 mismatch samples | at least 45 dB | extracted | | 50.9 dB (tt, sample 1) | 5.9 dB | met |
| OTA DC gain, stretch | at least 55 dB | extracted | 51.1 dB | 50.5 dB (ss_hot) | -4.5 dB | missed, gates nothing |
| Phase margin, return ratio, both integrators in both phases | at least 55 deg | extracted | 65.9 deg | 65.9 deg (tt) | 10.9 deg | met |
| Phase margin over 10 mismatch samples | at least 55 deg | extracted | | 65.6 deg (tt, sample 7) | 10.6 deg | met |
| CMFB phase margin (driving-point ratio) | at least 45 deg | extracted | 84.2 deg | 83.0 deg (ss_hot) | 38.0 deg | met |
| First integrator settling, 0.5 V step | at most 25 ns | extracted | | 20.82 ns (ss_cold) | 4.18 ns | met |
| First integrator settling with a tenth in hand (own row) | at most 22.5 ns | extracted | | 20.82 ns (ss_cold) | 1.68 ns | met |
| Comparator decision at 10 mV, driven from integ2 | at most 3 ns | schematic | | 0.73 ns (ss_cold) | 2.27 ns | met |
| Bias start-up after the supply ramp | at most 2 us | schematic | | 0.19 us (ss_cold, 1 us ramp) | 1.81 us | met |
| Weighted mean error at +-0.5 | at most 2% | transistors | 0.41% | 0.62% (ff_cold, -0.5) | 1.38% | met |
| Weighted mean error over 5 mismatch samples | at most 2% | transistors | | 1.48% (tt, -0.5, sample 2) | 0.52% | met |
| Power at tt | at most 2.4 mW | transistors | 1.11 mW | | 1.29 mW | met |
| Model SNDR at -6 dBFS | at least 60 dB | model | 64.5 dB | 62.3 dB (ss_hot) | 2.3 dB | met |
| Model SNDR, stretch | at least 66 dB | model | 64.5 dB | 62.3 dB (ss_hot) | -3.7 dB | missed, gates nothing |
| Model against transistors at -0.5, 0 and +0.5 | at most 1% | model, transistors | 0.11% | 0.22% (ss_hot, -0.5) | 0.78% | met |
| Common mode at the ends of ph2 (own row) | at most 50 mV | transistors | 9.7 mV | 21.7 mV (ff_cold, +0.5) | 28.3 mV | met |
| Common mode at the ends of ph2 over mismatch (own row) | at most 50 mV | transistors | | 27.8 mV (tt, +0.5, sample 4) | 22.2 mV | met |
| y2 change up to the later output at +-0.1 mV (own row) | at most 10 mV | schematic, extracted | 0.76 mV | 0.76 mV (tt) | 9.24 mV | met |
| Window from the later output at +-0.1 mV to ph1d (own row) | at least 0 ns | schematic, extracted | 0.85 ns | 0.69 ns (ff_cold) | 0.69 ns | met |
| Resonator coefficient g with its sign (own row) | 0.002 to 0.006 | schematic and extracted | 0.0039 | 0.0033 (ff_cold) | 0.0013 | met |
| Switch on-resistance, 0.2 to 1.4 V (own row) | at most 600 ohm | schematic | 169 ohm | 474 ohm (ss_cold) | 126 ohm | met |
| OTA gain at +-1.1 V output (own row) | at least 40 dB | extracted | 46.7 dB | 41.6 dB (ss_hot) | 1.6 dB | met |
| OTA offset sigma, 20 mismatch samples (own row) | at most 1.3 mV | extracted | | 1.304 mV (tt) | -0.004 mV | missed, pending |

The sign-off's own table (build/signoff/modulator/spec/table.md) labels every row "on the schematic", because the leaf cells other than the ota are schematics, while the ota in these rows is its extracted layout. The noise figures inside the model rows are .noise estimates. mod_dc runs the whole modulator on transistors and then, at each corner, derives the model's parameters from the block benches and runs the model at the same input, so one run serves the DC rows, power, the common-mode rows and the model's agreement. In a mismatch sample it runs the transistors only, because the model's agreement is judged at the corners and integ_step's held integrator fails its operating point in one sample. The model's settling law is fitted to integ_step's waveform, and sdm.sv runs that step itself, so its own 0.5% time and its residual at the end of a normal ph2 are compared with the transistors' (20.82 against 20.82 ns at ss_cold in the run above).

The comparator is clocked by ph2db and must resolve before ph1d switches the resonator's Cg onto y2. integ2's hold load is switched on hold, the AND of ph1 and ph1d made by a gate inside integ2, so it closes after ph1d and opens with ph1. In the run above the later output crosses at least 0.69 ns before ph1d (ff_cold) and y2 moves by at most 0.76 mV up to then (tt). The common mode of both integrators is read 1 ns before every fall of ph2. Narrowing the CMFB's bottom-plate switches to 0.42 um lowered it over mismatch, but comp could then not tune y2 at ff_cold, so the circuit keeps the 1 um switches. That attempt and the other repairs of the CMFB are recorded in doc/failures.rst.

### The modulator's SNDR on transistors

`make sine` runs sdm on transistors at tt for 32 + 4096 cycles with a -6 dBFS sine on bin 10 (39.06 kHz), and doc/records.rst gives its in-band SNDR beside the model's and the ideal loop's in the same measurement. Its only run (2026-12-24) was on the circuit before every ota branch was raised to 1.25 times its current and the balanced layout was drawn. There the transistors read 63.96 dB, the model with its parameters derived at tt 63.23 dB on the same tone, length and warm-up, and the ideal difference equations at the derived g (0.0039) 66.74 dB, all read by benches/spectrum.tcl. The transistor figure is 3.96 dB above the 60 dB of the model's row and 0.73 dB from the model's. One record of 4096 decisions has only 51 bins in the band, so its SNDR moves by a dB or more with nothing that matters, as the ideal loop's figure above its transistor and model figures shows. The run took 5556 s (1.5 hours) of ngspice time on one core, with other runs sharing the machine. A second run on that circuit with the CMFB's bottom-plate switches narrowed read 63.92 dB, and that change was taken back.

The drawn ota has its own configuration, `signoff run signoff/ota.toml`, which ended SIGNOFF PASS in the same CI run: DRC clean in the kit's KLayout deck and in Magic, LVS matched, and the gain of the ota alone from ideal sources at least 50.42 dB, at ss_hot (at least 45 dB), with its planted layout slip caught by LVS. `make caps` then read node C, the outputs and the inputs within 0.28, 0.79 and 0.33% between the halves.

Three planted faults of signoff/modulator.toml are caught in the same run: the bias cell's start-up device disconnected (bias_start reads the whole 20 us window), the resonator wired straight (resonator_g reads -0.0044 at ss_cold), and the same straight wiring seen by the model (model_sndr falls to 55.97 dB at ff_cold). The open items, each with its reason, are listed in signoff/pending, and CI prints them. doc/crossings.rst gives the shortest benches at the crossings of the ranges and doc/records.rst the model's long records beside one transistor record of the whole modulator (`make crossings`, `make sine`, `make records`, all outside CI). `make sine` takes about 1.5 to 2 hours of one core and runs again only once build/sine is removed.

## Use

On a fresh machine, `make` builds the netlists from the schematics and the ota's layout and runs both sign-off configurations, and `make test` runs the measurement tests and the sign-off and prints the open items. `make sim BENCH=name CORNER=tt` runs one bench at one corner. `make layout` redraws doc/ota_layout.png, `make records` writes doc/records.rst, `make cpu` puts the CPU table of the last whole sign-off run (build/signoff/) into it and `make plots` the datasheet's plots (it installs numpy and matplotlib into a virtual environment under build/).

The tools needed are xschem, ngspice, Magic with the kit's tech files, Icarus Verilog, tclsh with tcllib, GNU make, patch and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Run time

CI's wall time and CPU, each for `bash .ci/run` on a clean clone with an empty HOME on this machine (8 cores). The CPU is the user and system time of every child of the run, as the shell's `times` gives it.

| Run | Tree | Cores | Wall time | CPU | Verdict |
|---|---|---|---|---|---|
| Review of the design before the one-run change | before this work | 8, two long runs sharing | 48 min | about 270 core-min | SIGNOFF OPEN |
| Landing of that design | before this work | 8, two records sharing | 126 min | not recorded | SIGNOFF OPEN |
| 2026-12-23 | one mod_dc run for five rows, derivation shortened | 8, two whole-modulator runs sharing | 61.6 min | 333.5 core-min | SIGNOFF FAIL, cm_dev_mismatch not yet listed |
| 2026-12-24, `taskset -c 0,1 bash .ci/run` | the same, with three jobs | 2, pinned | 161.2 min | 309.7 core-min | SIGNOFF OPEN |
| 2026-12-24 | hold gate, comp_offset from integ2, integ_coef 33 cycles, narrowed CMFB switches | 8, two transistor sine runs and a records run sharing | 66.7 min | 384.7 core-min | SIGNOFF FAIL, comp at ff_cold (see Results) |
| CI of the landing of 2026-12-24 | hold gate, 1 um CMFB switches | 8 | 64.6 min | not recorded | passed |
| 2026-12-24, balanced layout | balanced layout, every ota branch at 1.25 times its current, KLU in mod_dc, integ_coef and integ_step, M17 and M18 at 3.4/2 um | 8, nothing else running | 47.6 min | 277.8 core-min | SIGNOFF FAIL, cm_dev_mismatch 57.6 mV (doc/failures.rst) |
| 2026-12-24, M17 and M18 at 2.8/2 um | the same, with the common mode re-centred | 8, two mod_dc runs sharing for its first minute | 58.7 min | 374.2 core-min | SIGNOFF OPEN, ota_offset 1.304 mV pending |
| 2026-12-25 | the same circuit (the run of Results) | 8, nothing else running | 56.5 min | 339.3 core-min | SIGNOFF OPEN, ota_offset 1.304 mV pending |

The budget is 150 core-minutes, within 30 minutes on 8 cores and within 90 minutes on 2, and this tree misses it by about a factor of two. The run pinned to two cores took 161 minutes, above CI's limit of 120 minutes, so CI on a machine of 2 cores would time out. make test now starts one and a half jobs a core (three on two cores), so that no bench shares its core with five others against its allowance; in the pinned run the slowest mod_dc run (ff_cold, x = +0.5, with its derivation) took 38 min of its 120, and comp at tt 11 min of its 40.

`make cpu` writes the time of every bench and corner of a whole run into doc/records.rst. ngspice reads its times from the wall clock, so a run that shares its core reads long, but the shares hold. In the pinned run ngspice's times add up to 450 core-minutes against 310 of CPU, because three jobs shared two cores:

| Part | Share of the ngspice time |
|---|---|
| mod_dc, 22 whole-modulator runs with the derivation and the model at the 12 corner runs | 72% |
| model_sndr and its planted fault, 8 derivations | 11% |
| comp at four corners, three tuned cases each | 6% |
| integ_coef and its planted fault | 5% |
| ota_loop at four corners and 10 samples | 5% |
| the rest | 1% |

mod_dc, integ_coef and integ_step run on ngspice's KLU solver, which leaves the time points and Newton iterations as they are and takes 36 to 57% off factor and solve and 12 to 26% off the load. Run side by side with the sparse solver on two cores, a 48-cycle run is 18 to 30% shorter at tt and about 20% shorter at the other corners, and the weighted means move by at most 0.049% of full scale (doc/derivation.rst, Solver of the whole-modulator run). A 288-cycle run at tt with KLU took 204 to 219 s of CPU and one at ff_cold 480 to 590 s, so ff_cold still takes about 2.2 times tt. Before KLU one whole-modulator run on transistors took about 263 s of CPU at tt and 663 to 725 s at ff_cold (2.5 to 2.7 times), and one derivation of the model's parameters about 211 s at tt (model_sndr at tt, doc/derivation.rst). The 22 whole-modulator runs alone take about 140 core-minutes, so the budget cannot be met while the DC rows, the common-mode rows and the model's agreement are read on 288-cycle runs of the whole modulator at every corner and sample. The derivation was to take at most 30 s. integ_coef and integ_step keep the steps and lengths that their figures need, and clock, comp_offset, ota_ac and ota_noise alone take about 45 s, so it does not (doc/derivation.rst). The cost at ff_cold comes from Newton iterations in clockgen's nMOS at L = 0.15 um at -40 C. About 735 time points of a 48-cycle run each burn the 100-iteration limit there. A tolerance change that brings ff_cold within 1.3 times tt moves the weighted means by up to 0.12% of full scale, beyond the 0.05% allowed, so the deck is unchanged, and the three attempts are in doc/failures.rst. Moving those devices to L = 0.18 um would remove the failing points but changes clockgen. The long benches' allowances are mod_dc 120, model_sndr 40 and comp 40 minutes, more than twice their slowest runs in both runs of 2026-12-24.
