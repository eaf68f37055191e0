# roundloop-modulator

roundloop-modulator is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 1.8 V devices, for the baseband of a low-IF receiver. It samples at 16 MHz and is read in a 200 kHz band (oversampling ratio 40), from a 1.62 to 1.98 V supply over -40 to 85 C. Both integrators use the gain-enhanced current-mirror OTA with a switched-capacitor CMFB and a class-AB output.

```
 inp,inn -> [Cs1,Cf1] -> OTA1 + Ci1 -> [Cs2,Cf2] -> OTA2 + Ci2 -> comparator + SR latch -> dout
                 ^                                        |              |
                 +---- Cg (resonator, crosswise) <--------+         DAC select -> Cf1, Cf2
 clk -> clock generator -> switches, CMFB, comparator
 bias (constant-gm, start-up) -> OTA1, OTA2      reference ladder -> vcmo, vcmi
```

Every block is transistors and kit devices. The leaf cells (ota, comparator, clockgen, tgate, dacsel, bias, refladder) are xschem schematics in `xschem/`, and the two integrators and the top level are SPICE in `spice/`. The benches in `benches/` are plain ngspice decks with Tcl measurement scripts. The OTA's sizing and the limit on its gain enhancement are in doc/ota_design.rst.

## Results

All figures are on the schematic, with estimated wire loads, from the whole sign-off run `signoff run signoff/modulator.toml` of 2026-12-22 (SIGNOFF OPEN, with only the model's two rows open) unless marked. The typical figure is at tt (1.8 V, 27 C). The worst figure is the lowest or highest over the corners of the row (tt, ss_hot, ss_cold, ff_cold, or those that the row names), and over the samples for a mismatch row.

| Row | Limit | Typical | Worst (corner) | Margin | State |
|---|---|---|---|---|---|
| OTA DC gain | at least 45 dB | 52.9 dB | 51.8 dB (ss_hot) | 6.8 dB | met |
| OTA DC gain over 10 mismatch samples | at least 45 dB | | 52.4 dB (tt) | 7.4 dB | met |
| OTA DC gain, stretch | at least 55 dB | 52.9 dB | 51.8 dB (ss_hot) | -3.2 dB | missed, gates nothing |
| Phase margin, both integrators in both phases | at least 55 deg | 58.3 deg | 58.3 deg (tt) | 3.3 deg | met |
| Phase margin over 10 mismatch samples | at least 55 deg | | 58.0 deg (tt) | 3.0 deg | met |
| CMFB phase margin | at least 45 deg | 81.5 deg | 80.6 deg (ss_hot) | 35.6 deg | met |
| First integrator settling, 0.5 V step | at most 25 ns | 14.8 ns (1) | 20.6 ns (ss_cold) | 4.4 ns | met |
| Comparator decision at 10 mV | at most 3 ns | 0.55 ns (1) | 1.02 ns (ss_cold) | 1.98 ns | met |
| Bias start-up after the supply ramp | at most 2 us | 0.05 us | 0.19 us (ss_cold, 1 us ramp) | 1.81 us | met |
| Weighted mean error at +-0.5 | at most 2% | 0.42% | 0.78% (ff_cold, +0.5) | 1.22% | met |
| Weighted mean error, typical | at most 2% | 0.42% | 0.42% (tt, -0.5) | 1.58% | met |
| Weighted mean error over 5 mismatch samples | at most 2% | | 1.48% (tt, -0.5) | 0.52% | met |
| Power at tt | at most 2.4 mW | 0.89 mW | | 1.51 mW | met |
| Model SNDR at -6 dBFS | at least 60 dB | | | | pending, model not built |
| Model against transistors | at most 1% | | | | pending, model not built |
| Switch on-resistance, 0.2 to 1.4 V (own row) | at most 600 ohm | 169 ohm | 474 ohm (ss_cold) | 126 ohm | met |
| OTA gain at +-1.1 V output (own row) | at least 40 dB | 48.4 dB | 43.2 dB (ss_hot) | 3.2 dB | met |
| Resonator coefficient g with its sign (own row) | 0.002 to 0.006 | 0.0039 | 0.0034 (ff_cold) | 0.0014 | met |
| OTA offset sigma, 20 mismatch samples (own row) | at most 1.3 mV | | 1.23 mV (tt) | 0.07 mV | met |

(1) From `signoff sim signoff/modulator.toml BENCH --corner tt`, because the row itself runs only at the slow corners.

Two planted faults are caught in the same run: the bias cell's start-up device disconnected (bias_start reads 20 us, the whole window) and the resonator wired straight (resonator_g reads -0.0044). The open items, each with its reason, are listed in signoff/pending, and CI prints them. doc/crossings.rst gives the shortest benches at the crossings of the ranges (`make crossings`, outside CI).

## Use

On a fresh machine, `make` builds the netlists from the schematics and runs the sign-off, and `make test` runs the measurement tests and the sign-off and prints the open items. `make sim BENCH=name CORNER=tt` runs one bench at one corner.

The tools needed are xschem, ngspice, tclsh with tcllib, GNU make, patch and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run signoff/modulator.toml` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Run time

One 288-cycle run of the whole modulator (mod_dc, 1 us supply ramp, 3 us held clock, 32 + 256 cycles) took 217 to 228 s at tt and 240 to 242 s at ss_cold on one thread, and 528 to 537 s at ff_cold, whose faster edges need more time steps (wall time of each ngspice run in the sign-off run above, with eight runs side by side on 8 cores). A CI run makes 18 such runs (dc_mean at four corners and two inputs, of which the tt pair also serves dc_mean_typical and power, and dc_mean_mismatch at five samples and two inputs), about 80 core-minutes. The whole sign-off run took 13 min 17 s of wall time on 8 cores, 11 min 45 s of it in the rows and 1 min 32 s in the planted faults.
