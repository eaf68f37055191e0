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

All figures are on the schematic, with estimated wire loads, from the whole sign-off run `signoff run signoff/modulator.toml` of 2026-12-22 unless marked. The typical figure is at tt (1.8 V, 27 C). The worst figure is the lowest or highest over the corners of the row (tt, ss_hot, ss_cold, ff_cold, or those that the row names), and over the samples for a mismatch row.

| Row | Limit | Typical | Worst (corner) | Margin | State |
|---|---|---|---|---|---|
| OTA DC gain | at least 45 dB | 52.5 dB | 51.0 dB (ss_hot) | 6.0 dB | met |
| OTA DC gain over 10 mismatch samples | at least 45 dB | | 52.0 dB (tt) | 7.0 dB | met |
| OTA DC gain, stretch | at least 55 dB | 52.5 dB | 51.0 dB (ss_hot) | -4.0 dB | missed, gates nothing |
| Phase margin, both integrators in both phases | at least 55 deg | 59.9 deg | 59.9 deg (tt) | 4.9 deg | met |
| Phase margin over 10 mismatch samples | at least 55 deg | | 59.6 deg (tt) | 4.6 deg | met |
| CMFB phase margin | at least 45 deg | 82.8 deg | 82.2 deg (ss_cold) | 37 deg | met |
| First integrator settling, 0.5 V step | at most 25 ns | 12.5 ns (1) | 21.5 ns (ss_cold) | 3.5 ns | met |
| Comparator decision at 10 mV | at most 3 ns | 0.55 ns (1) | 1.02 ns (ss_cold) | 1.98 ns | met |
| Bias start-up after the supply ramp | at most 2 us | 0.05 us | 0.19 us (ss_cold, 1 us ramp) | 1.81 us | met |
| Weighted mean error at +-0.5 | at most 2% | 0.52% | 0.78% (ff_cold, -0.5) | 1.22% | met |
| Weighted mean error, typical | at most 2% | 0.52% | 0.52% (tt, +0.5) | 1.48% | met |
| Weighted mean error over 5 mismatch samples | at most 2% | | 1.43% (tt, -0.5) | 0.57% | met |
| Power at tt | at most 2.4 mW | 0.91 mW | | 1.49 mW | met |
| Model SNDR at -6 dBFS | at least 60 dB | | | | pending, model not built |
| Model against transistors | at most 1% | | | | pending, model not built |
| Switch on-resistance, 0.2 to 1.4 V (own row) | at most 600 ohm | 168 ohm | 474 ohm (ss_cold) | 126 ohm | met |
| OTA gain at +-1.1 V output (own row) | at least 40 dB | 44.6 dB | 38.9 dB (ss_hot) | -1.1 dB | pending |

(1) From `signoff sim signoff/modulator.toml BENCH --corner tt`, because the row itself runs only at the slow corners.

The open items, each with its reason, are listed in signoff/pending, and CI prints them.

## Use

On a fresh machine, `make` builds the netlists from the schematics and runs the sign-off, and `make test` runs the measurement tests and the sign-off and prints the open items. `make sim BENCH=name CORNER=tt` runs one bench at one corner.

The tools needed are xschem, ngspice, tclsh with tcllib, GNU make, patch and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run signoff/modulator.toml` is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

## Run time

One 288-cycle run of the whole modulator (mod_dc, 1 us supply ramp, 3 us held clock, 32 + 256 cycles) took 296 s at tt and 287 to 300 s at ss_cold on one thread, and 581 to 591 s at ff_cold, whose faster edges need more time steps (wall time of each ngspice run, six runs side by side on 8 cores). A CI run makes 18 such runs (dc_mean at four corners and two inputs, of which the tt pair also serves dc_mean_typical and power, and dc_mean_mismatch at five samples and two inputs), about 100 core-minutes. The whole sign-off run took 13 min 21 s of wall time on 8 cores, 13 min 13 s of it in the rows.
