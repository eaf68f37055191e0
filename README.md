# roundloop-modulator

roundloop-modulator is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 1.8 V devices, for the baseband of a low-IF receiver. It samples at 16 MHz and is read in a 200 kHz band (oversampling ratio 40), from a 1.62 to 1.98 V supply over -40 to 85 C. Both integrators use the gain-enhanced current-mirror OTA with a switched-capacitor CMFB and a class-AB output.

```
 inp,inn -> [Cs1,Cf1] -> OTA1 + Ci1 -> [Cs2,Cf2] -> OTA2 + Ci2 -> comparator + SR latch -> dout
                 ^                                        |              |
                 +----------- Cg (resonator) <------------+         DAC select -> Cf1, Cf2
 clk -> clock generator -> switches, CMFB, comparator
 bias (constant-gm, start-up) -> OTA1, OTA2      reference ladder -> vcmo, vcmi
```

## Results

No row is met yet. The cells built so far are the switch (tgate), the bias cell and the reference ladder, as schematics; the OTA, comparator, clock generator, DAC select, the two integrators and the top level are not built, so every row below is pending and listed in signoff/pending.

| Row | Limit | Typical | Source | State |
|---|---|---|---|---|
| OTA DC gain | at least 45 dB | | schematic | pending |
| Phase margin | at least 55 deg | | schematic | pending |
| CMFB phase margin | at least 45 deg | | schematic | pending |
| First integrator settling | at most 25 ns at ss | | schematic | pending |
| Comparator decision | at most 3 ns at ss | | schematic | pending |
| Bias start-up | at most 2 us | | schematic | pending |
| Weighted mean error at +-0.5 | at most 2% | | schematic | pending |
| Power at tt | at most 2.4 mW | | schematic | pending |
| Model SNDR at -6 dBFS | at least 60 dB | | model | pending |
| Model against transistors | at most 1% | | model | pending |

## Use

On a fresh machine, `make` builds the netlists from the schematics and runs the sign-off, and `make test` runs the measurement tests and the sign-off and prints the open items. `make sim BENCH=name CORNER=tt` runs one bench at one corner.

The tools needed are xschem, ngspice, tclsh with tcllib, GNU make and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run signoff/modulator.toml` is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

The CPU time of one 288-cycle run of the whole modulator has not been measured yet, because the top level is not built.
