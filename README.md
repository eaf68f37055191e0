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

The figures come from the whole sign-off run `signoff run signoff/modulator.toml` of 2026-12-22 (SIGNOFF OPEN, 17 of 18 items met, with only ota_offset open), unless marked. The ota's rows are on the netlist extracted from its layout ("extracted"), the other cells on their schematics, the model rows from the real-number model ("model"). The typical figure is at tt (1.8 V, 27 C). The worst figure is the lowest or highest over the corners of the row (tt, ss_hot, ss_cold, ff_cold, or those that the row names), and over the samples for a mismatch row.

| Row | Limit | Source | Typical | Worst (corner) | Margin | State |
|---|---|---|---|---|---|---|
| OTA DC gain | at least 45 dB | extracted | 51.4 dB | 50.8 dB (ss_hot) | 5.8 dB | met |
| OTA DC gain over 10 mismatch samples | at least 45 dB | extracted | | 51.2 dB (tt) | 6.2 dB | met |
| OTA DC gain, stretch | at least 55 dB | extracted | 51.4 dB | 50.8 dB (ss_hot) | -4.2 dB | missed, gates nothing |
| Phase margin, both integrators in both phases | at least 55 deg | extracted | 56.6 deg | 56.3 deg (ss_cold) | 1.3 deg | met |
| Phase margin over 10 mismatch samples | at least 55 deg | extracted | | 55.9 deg (tt) | 0.9 deg | met |
| CMFB phase margin | at least 45 deg | extracted | 82.5 deg | 81.4 deg (ss_hot) | 36.4 deg | met |
| First integrator settling, 0.5 V step | at most 25 ns | extracted | | 24.93 ns (ss_cold) | 0.07 ns | met |
| Comparator decision at 10 mV | at most 3 ns | schematic | | 1.02 ns (ss_cold) | 1.98 ns | met |
| Bias start-up after the supply ramp | at most 2 us | schematic | 0.05 us | 0.19 us (ss_cold, 1 us ramp) | 1.81 us | met |
| Weighted mean error at +-0.5 | at most 2% | transistors | 0.48% | 0.73% (ff_cold, +0.5) | 1.27% | met |
| Weighted mean error, typical | at most 2% | transistors | 0.48% | 0.48% (tt, +0.5) | 1.52% | met |
| Weighted mean error over 5 mismatch samples | at most 2% | transistors | | 1.20% (tt, -0.5) | 0.80% | met |
| Power at tt | at most 2.4 mW | transistors | 0.93 mW | | 1.47 mW | met |
| Model SNDR at -6 dBFS | at least 60 dB | model | 63.9 dB | 62.0 dB (ss_hot) | 2.0 dB | met |
| Model SNDR, stretch | at least 66 dB | model | 63.9 dB | 62.0 dB (ss_hot) | -4.0 dB | missed, gates nothing |
| Model against transistors | at most 1% | model, transistors | 0.17% | 0.24% (ss_cold, -0.5) | 0.76% | met |
| Switch on-resistance, 0.2 to 1.4 V (own row) | at most 600 ohm | schematic | 169 ohm | 474 ohm (ss_cold) | 126 ohm | met |
| OTA gain at +-1.1 V output (own row) | at least 40 dB | extracted | 46.3 dB | 41.4 dB (ss_hot) | 1.4 dB | met |
| Resonator coefficient g with its sign (own row) | 0.002 to 0.006 | schematic and extracted | 0.0039 | 0.0034 (ff_cold) | 0.0014 | met |
| OTA offset sigma, 20 mismatch samples (own row) | at most 1.3 mV | extracted | | 2.10 mV (tt) | -0.80 mV | missed, pending |

"Transistors" is the whole modulator with the extracted ota and the other cells' schematics. The noise figures inside the model rows are .noise estimates. The settling row has almost no margin, and the offset row is missed; doc/failures.rst gives both analyses.

The drawn ota has its own configuration, `signoff run signoff/ota.toml`, which ended SIGNOFF PASS in the same session: DRC clean in the kit's KLayout deck and in Magic, LVS matched, and the gain of the ota alone from ideal sources 50.9 dB at ss_hot (at least 45 dB), with its planted layout slip caught by LVS.

Three planted faults of signoff/modulator.toml are caught in the same run: the bias cell's start-up device disconnected (bias_start reads the whole 20 us window), the resonator wired straight (resonator_g reads -0.0044), and the same straight wiring seen by the model (model_sndr falls below 60 dB). The open items, each with its reason, are listed in signoff/pending, and CI prints them. doc/crossings.rst gives the shortest benches at the crossings of the ranges and doc/records.rst the model's long records beside one transistor record of the whole modulator (`make crossings`, `make sine`, `make records`, all outside CI). `make sine` takes about 2.7 hours of one core and runs again only once build/sine is removed.

## Use

On a fresh machine, `make` builds the netlists from the schematics and the ota's layout and runs both sign-off configurations, and `make test` runs the measurement tests and the sign-off and prints the open items. `make sim BENCH=name CORNER=tt` runs one bench at one corner. `make layout` redraws doc/ota_layout.png, `make records` writes doc/records.rst and `make plots` the datasheet's plots (it installs numpy and matplotlib into a virtual environment under build/).

The tools needed are xschem, ngspice, Magic with the kit's tech files, Icarus Verilog, tclsh with tcllib, GNU make, patch and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Run time

One 288-cycle run of the whole modulator (mod_dc, 1 us supply ramp, 3 us held clock, 32 + 256 cycles) took 314 s at tt, 333 s at ss_cold and 805 s at ff_cold on one thread in the sign-off run above, with up to eleven runs side by side on 8 cores (217 s, 240 s and 528 s when eight ran). model_agree repeats that run beside the model at three inputs and four corners, after deriving the model's parameters from the block benches (about 210 s, mostly integ_coef and integ_step), so one of its runs took 600 s at tt and 1125 s at ff_cold. model_sndr takes about 220 s, nearly all of it the derivation.

The whole sign-off run of signoff/modulator.toml took 55 min of wall time on 8 cores, 46 min in the rows and 8 min in the three planted faults, while other work shared the machine. The 30 transistor runs of the whole modulator (18 for dc_mean, its mismatch and power, 12 for model_agree) take most of it, and ff_cold's four model_agree and mod_dc runs set its end. The whole CI run, `bash .ci/run` on a clean clone with an empty HOME, took 55 min of wall time on 8 cores: the tests and signoff/ota.toml under a minute, the rows of signoff/modulator.toml 44 min and its planted faults 8 min. That is above the 30 minutes that CI aims at and inside its 120-minute limit.
