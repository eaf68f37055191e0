roundloop-modulator datasheet
=============================

roundloop-modulator is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator on SKY130 1.8 V devices. It samples at 16 MHz and delivers a bitstream for a 200 kHz baseband (oversampling ratio 40). Two delaying integrators with a crosswise resonator capacitor (Cg) form the loop filter. Both use the gain-enhanced current-mirror OTA with a switched-capacitor CMFB and a class-AB output, and the first integrator's OTA is drawn. A StrongARM comparator with an SR latch quantizes the second integrator's output, and its decision selects the reference on the feedback capacitors of both integrators. A constant-gm bias cell with start-up, a resistive reference ladder for the common-mode levels and a non-overlapping clock generator complete the block. There is no trim.

Ports
-----

======= ========= ==========================================================
Port    Direction Function
======= ========= ==========================================================
vdd     supply    1.62 to 1.98 V
vss     supply    ground
clk     input     16 MHz clock, 0 V to vdd
inp     input     positive input, 0.8 V common mode
inn     input     negative input, 0.8 V common mode
vrefp   input     upper reference, 1.2 V through the source's 100 ohm
vrefn   input     lower reference, 0.4 V through the source's 100 ohm
dout    output    decision, high for +1, valid late in ph2 of each cycle
======= ========= ==========================================================

Full scale is the reference difference, 0.8 V differential, so an input of x of full scale is (inp - inn) = 0.8 x V. The benches drive the references through 100 ohm with 10 nF of bypass.

Operating conditions
--------------------

================= ======================= ==============================
Condition         Range                   Corners in the sign-off
================= ======================= ==============================
Supply            1.62 to 1.98 V          1.62 V (ss), 1.8 V (tt), 1.98 V (ff)
Temperature       -40 to 85 C             -40 C, 27 C, 85 C
Clock             16 MHz                  16 MHz
Signal band       0 to 200 kHz            200 kHz
================= ======================= ==============================

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, resistors and capacitors high), ss_cold (1.62 V, -40 C, high) and ff_cold (1.98 V, -40 C, low). doc/crossings.rst adds the crossings of these ranges (ss at -40 C and ff at 85 C at 1.62 V, devices against passives).

Performance
-----------

Every figure below is from the CI run of 2026-12-25, `bash .ci/run` on a clean clone with an empty HOME, whose sign-off runs `signoff run signoff/modulator.toml` and `signoff run signoff/ota.toml` ran on the circuit in this tree, except where the text names another run. Min and max are over the corners of the row, typ is tt, and the worse of the two inputs where a row has both. "Extracted" means the ota from the netlist extracted from its layout, "transistors" the whole modulator with the extracted ota and every other cell from its schematic, and "model" the real-number model with its parameters from the block benches at the same corner.

================================ ========= ========= ========= =============== ================
Figure                           Min       Typ       Max       Limit           Source
================================ ========= ========= ========= =============== ================
OTA DC gain                      50.5 dB   51.1 dB   51.6 dB   at least 45 dB  extracted
OTA gain at 1.1 V output         41.6 dB   46.7 dB   47.7 dB   at least 40 dB  extracted
OTA unity-gain frequency         132 MHz   152 MHz   174 MHz                   extracted
Phase margin, return ratio       65.9 deg  65.9 deg  68.3 deg  at least 55 deg extracted
CMFB phase margin (see text)     83.0 deg  84.2 deg  85.6 deg  at least 45 deg extracted
Integrator settling, 0.5 V step  16.0 ns             20.8 ns   at most 25 ns   extracted, ss
Comparator decision, 10 mV       0.66 ns             0.73 ns   at most 3 ns    schematic, ss
y2 change to decision, 0.1 mV    0.32 mV   0.76 mV   0.76 mV   at most 10 mV   schematic, comp
Bias start-up                    0 us      0.05 us   0.19 us   at most 2 us    schematic
Weighted mean error at +-0.5     0.33%     0.41%     0.62%     at most 2%      transistors
Power                                      1.11 mW             at most 2.4 mW  transistors, tt
In-band SNDR at -6 dBFS          62.3 dB   64.5 dB   64.5 dB   at least 60 dB  model
Model against transistors        0.00%     0.11%     0.22%     at most 1%      model, transistors
Switch on-resistance             106 ohm   169 ohm   474 ohm   at most 600 ohm schematic
Resonator coefficient g          0.0033    0.0039    0.0044    0.002 to 0.006  schematic, extracted
Common mode at the ends of ph2   9.1 mV    9.7 mV    21.7 mV   at most 50 mV   transistors
================================ ========= ========= ========= =============== ================

The phase margins are return ratios of the four configurations (both integrators in ph2 and in their ph1 hold), read by Middlebrook's double injection between the virtual grounds and the OTA's gates. The CMFB loop closes inside the extracted cell, where no break fits, so its figure is a driving-point ratio. The unity-gain frequency is read by ota_ac with the ph2 load of the first integrator. The comparator is driven from the second integrator as the modulator wires it, and its decision time runs from its clock to the later of q and qb. Over mismatch at tt, the gain stays at 50.9 dB or more and the phase margin at 65.6 deg or more (10 samples), and the weighted mean error at 1.48% or less and the common mode at the ends of ph2 at 27.8 mV or less (5 samples at each of +-0.5, untrimmed). The OTA's input offset sigma is 1.304 mV over 20 samples, against the project's own budget of 1.3 mV, and it is listed as open. The settling row is met with 4.18 ns to spare at ss_cold, and the project's own row of 22.5 ns with 1.68 ns. The whole modulator's SNDR on transistors has not been read on this circuit (Plots).

Timing
------

The comparator is clocked by ph2db. It decides once ph2d has fallen, so every switch of ph2 is open, and it must resolve before ph1d switches the resonator's Cg onto y2. The second integrator's hold load is switched on hold, the AND of ph1 and ph1d, which a gate inside integ2 makes, so it closes a gate delay after ph1d and opens a gate delay after ph1 falls. At 0.1 mV the later output crosses 0.85 ns before ph1d at tt, 0.94 ns at ss_hot, 0.83 ns at ss_cold and 0.69 ns at ff_cold, and y2 moves by at most 0.76 mV up to then (comp in the CI run of 2026-12-25). Its SR latch holds the decision through ph1 until the feedback capacitors take their reference in the next ph2, so dout changes shortly after ph2 falls, once the comparator has decided, and is stable through the next ph2.

Noise
-----

ngspice's devices are silent in transient, so the noise in the model is an estimate from .noise. At tt the OTA's input-referred density is 11.5 nV/rtHz white and 46.6 nV/rtHz averaged over 0 to 200 kHz, where flicker noise dominates (.noise estimates of ota_noise in mod_dc's derivation at tt, CI run of 2026-12-25). The model adds them with the kT/C noise of both integrators at the corner's temperature.

Quantization noise sets most of the model's in-band SNDR. The ideal difference equations of a second-order single-bit loop at an oversampling ratio of 40 reach at most 63.3 dB at -6 dBFS over every scaling tried (a1 of 0.25 or 0.5, a2 of 0.5 or 1, b2 from a2 to 2 a2, g from 0 to 0.004), and with this design's coefficients they give 63.2 dB (design review, third round). The model's figures lie within about 1.2 dB of that ceiling on either side, the scatter of single records, so the circuit's noise and settling cost little, and the 66 dB stretch row is out of reach for this loop whatever the circuit.

Power
-----

========================================= =========== ====================================================
Part                                      Power at tt Source
========================================= =========== ====================================================
Whole modulator                           1.114 mW    mod_dc, supply and reference currents
One OTA with its CMFB, and the bias cell  0.449 mW    1.8 V x 249.2 uA, ota_ac with the phases held in ph2
Second OTA, clocks, comparator, DAC       0.655 mW    the supply's share less the line above
References (ladder)                       0.010 mW    mod_dc, vrefp and vrefn currents
========================================= =========== ====================================================

Every figure is from the CI run of 2026-12-25. mod_dc draws 613.3 uA from the supply at tt and x = +0.5 (1.104 mW). ota_ac runs one ota with the bias cell, whose second output drives a spare diode there, so the second OTA is inside the third line, which is a difference and not a measurement.

Plots
-----

The plots are made by `make plots` (tools/plots.py) from the records run of `make records` at tt on 2026-12-24 and the mod_sine run of `make sine` of the same day, whose tables are in doc/records.rst. Both ran on the circuit before every ota branch was raised to 1.25 times its current and the balanced layout was drawn, and neither has been run on the circuit in this tree. The plots therefore show the earlier core and the model derived from it. ota_bode read a DC gain of 51.36 dB and a unity-gain frequency of 123.4 MHz on it, and integ_step a settling of 15.4 ns at tt.

.. image:: plots/spectrum.png

The model's output spectrum at -6 dBFS, 2^16 points.

.. image:: plots/sine_spectrum.png

The whole modulator on transistors at tt (mod_sine, 32 + 4096 cycles, -6 dBFS on bin 10), over the model at the same tone, length and warm-up: 63.96 dB against 63.23 dB in the 200 kHz band. The ideal loop at the derived g reads 66.74 dB on the same record, and one record of 4096 decisions reads its SNDR within about a dB. The transistor run took 5556 s of ngspice time on one core.

.. image:: plots/sndr_amplitude.png

In-band SNDR of the model against input amplitude.

.. image:: plots/dc_error.png

The model's DC transfer error from -0.8 to +0.8 of full scale.

.. image:: plots/ota_bode.png

The extracted OTA's open-loop response with its ph2 load (ota_bode).

.. image:: plots/integ_step.png

The first integrator's response to a 0.5 V differential step at tt (integ_step).

Layout
------

The drawn core is the ota with its CMFB, 24239 um^2 (`signoff run signoff/ota.toml` in the CI run of 2026-12-25, SIGNOFF PASS with zero DRC errors and an LVS match). layout/ota.tcl places the kit's devices in rows inside guard rings, with neighbouring fingers sharing their diffusion. Every row that carries a p net has a twin row below it with the other half's devices in the same columns, so both halves get the same stubs and tracks, and the metal3 spines stand in columns of vss, p net, vss, n net, vss, with cmref and the clocks away from node C, the outputs and the inputs. The pair and the mirrors are common-centroid with dummies at the row ends, and the CMFB's MIM capacitors stand beside the rows (`make layout`, doc/ota_layout.rst). `make caps` reads the extracted netlist and fails when node C, the outputs or the inputs differ by more than 2% between the halves. On this layout they differ by 0.28, 0.79 and 0.33% (48.5, 67.4 and 19.7 fF of wiring on the p half, same run).

.. image:: ota_layout.png

Open items
----------

signoff/pending lists what is not met or not built, with the reasons. At this release these are the OTA's offset sigma (1.304 mV against 1.3 mV in the CI run of 2026-12-25), and the node-C clamp of one diode drop (R15 in doc/design_review.rst), each with its attempts in doc/failures.rst, the CMFB's loop read as a return ratio, and the third-order mode, which is not built. The model's overload records hold the OTA gain flat beyond 1.1 V of output and do not clip the integrators, so its overload recovery is optimistic.
