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

Every figure below is from the whole sign-off run `signoff run signoff/modulator.toml` of 2026-12-23 (the CI run on a clean clone, with integ2's hold load on ph1), except where the source names another run. The y2 change up to the decision (source comp) comes from `signoff sim signoff/modulator.toml comp --corner C --samples 0` at each corner on the circuit in this tree, and the transistor SNDR from its `make sine` run of 2026-12-24. Min and max are over the corners of the row, typ is tt. "Extracted" means the ota from the netlist extracted from its layout, "transistors" the whole modulator with the extracted ota and every other cell from its schematic, and "model" the real-number model with its parameters from the block benches at the same corner.

================================ ========= ========= ========= =============== ================
Figure                           Min       Typ       Max       Limit           Source
================================ ========= ========= ========= =============== ================
OTA DC gain                      50.8 dB   51.4 dB   51.9 dB   at least 45 dB  extracted
OTA gain at 1.1 V output         41.4 dB   46.3 dB   47.8 dB   at least 40 dB  extracted
OTA unity-gain frequency         107 MHz   123 MHz   141 MHz                   extracted
Phase margin, return ratio       67.9 deg  67.9 deg  70.0 deg  at least 55 deg  extracted
CMFB phase margin (see text)     81.4 deg  82.4 deg  83.4 deg  at least 45 deg  extracted
Integrator settling, 0.5 V step  15.6 ns             24.9 ns   at most 25 ns    extracted, ss
Comparator decision, 10 mV       0.67 ns             0.73 ns   at most 3 ns     schematic, ss
y2 change to decision, 0.1 mV    0.36 mV   0.64 mV   0.65 mV   at most 10 mV    schematic, comp
Bias start-up                    0 us      0.05 us   0.19 us   at most 2 us     schematic
Weighted mean error at +-0.5     0.33%     0.35%     0.58%     at most 2%       transistors
Power                                      0.93 mW             at most 2.4 mW   transistors, tt
In-band SNDR at -6 dBFS          61.6 dB   63.4 dB   64.0 dB   at least 60 dB   model
SNDR at -6 dBFS, 4096 points               63.96 dB            at least 60 dB   transistors, tt
Model against transistors        0.00%     0.02%     0.18%     at most 1%       model, transistors
Switch on-resistance             106 ohm   169 ohm   474 ohm   at most 600 ohm  schematic
Resonator coefficient g          0.0032    0.0039    0.0044    0.002 to 0.006   schematic, extracted
Common mode at the ends of ph2   23.1 mV   35.7 mV   38.4 mV   at most 50 mV    transistors
================================ ========= ========= ========= =============== ================

The phase margins are return ratios of the four configurations (both integrators in ph2 and in their ph1 hold), read by Middlebrook's double injection between the virtual grounds and the OTA's gates. The CMFB loop closes inside the extracted cell, where no break fits, so its figure is a driving-point ratio. The comparator is driven from the second integrator as the modulator wires it, and its decision time runs from its clock to the later of q and qb. The model rows at ff_cold did not run in that sign-off run, because integ_step's settling read there was wrong until it was repaired (doc/failures.rst). Over mismatch at tt, the gain stays at 51.1 dB or more and the phase margin at 67.5 deg or more (10 samples), and the weighted mean error at 0.99% or less (5 samples at each of +-0.5, untrimmed, one of them from a run of its own after the repair of mod_dc's common-mode check). The OTA's input offset sigma is 2.10 mV over 20 samples, against the project's own budget of 1.3 mV, and g at ff_cold is 0.0018 against its 0.002, and both are listed as open. The settling row is met with 0.07 ns to spare at ss_cold. Over five mismatch samples the common mode at the ends of ph2 read up to 50.4 mV (tt, x = +0.5, sample 1) with integ2's hold load on ph1, and up to 47.3 mV (sample 3) with it on hold, in the mod_dc runs of the CI run of 2026-12-24 on the circuit in this tree. Narrowing the CMFB's bottom-plate switches to 0.42 um brought it to 42.7 mV in a whole CI run of 2026-12-24, but comp could then not tune y2 to -0.1 mV at ff_cold, so that change was taken back (doc/failures.rst).

Timing
------

The comparator is clocked by ph2db. It decides once ph2d has fallen, so every switch of ph2 is open, and it must resolve before ph1d switches the resonator's Cg onto y2. The second integrator's hold load is switched on hold, the AND of ph1 and ph1d, which a gate inside integ2 makes, so it closes a gate delay after ph1d and opens a gate delay after ph1 falls. At 0.1 mV the later output crosses 0.86 ns before ph1d at tt, 0.94 ns at ss_hot, 0.87 ns at ss_cold and 0.69 ns at ff_cold, and y2 moves by at most 0.65 mV up to then (`signoff sim signoff/modulator.toml comp --corner C --samples 0`, run on this circuit after the sign-off run above). Its SR latch holds the decision through ph1 until the feedback capacitors take their reference in the next ph2, so dout changes about 1 to 1.5 ns after ph2 falls and is stable through the next ph2.

Noise
-----

ngspice's devices are silent in transient, so the noise in the model is an estimate from .noise. At tt the OTA's input-referred density is 12.9 nV/rtHz white and 52.9 nV/rtHz averaged over 0 to 200 kHz, where flicker noise dominates (.noise estimates, doc/records.rst). The model adds them with the kT/C noise of both integrators at the corner's temperature.

Quantization noise sets most of the model's in-band SNDR. The ideal difference equations of a second-order single-bit loop at an oversampling ratio of 40 reach at most 63.3 dB at -6 dBFS over every scaling tried (a1 of 0.25 or 0.5, a2 of 0.5 or 1, b2 from a2 to 2 a2, g from 0 to 0.004), and with this design's coefficients they give 63.2 dB (design review, third round). The model's figures lie within about 1 dB of that ceiling, so the circuit's noise and settling cost little, and the 66 dB stretch row is out of reach for this loop whatever the circuit.

Power
-----

================================ =========== ==============================================
Part                             Power at tt Source
================================ =========== ==============================================
Whole modulator                  0.93 mW     mod_dc, supply and reference currents
Two OTAs with their CMFB         0.72 mW     2 x 1.8 V x 198.8 uA, ota alone (signoff/ota.toml)
Bias, clocks, comparator, DAC    0.20 mW     the supply's share less the OTAs
References (ladder)              0.01 mW     mod_dc, vrefp and vrefn currents
================================ =========== ==============================================

The OTA share comes from the ota alone fed with the bias cell's nominal 10 uA, from the ota_ac run of `signoff run signoff/ota.toml` of the same session, so the third line is a difference, not a measurement.

Plots
-----

The plots are made by `make plots` (tools/plots.py) from the records run of `make records` at tt on 2026-12-24 and the mod_sine run of `make sine` of the same day, both on the circuit in this tree, whose tables are in doc/records.rst.

.. image:: plots/spectrum.png

The model's output spectrum at -6 dBFS, 2^16 points.

.. image:: plots/sine_spectrum.png

The whole modulator on transistors at tt (mod_sine, 32 + 4096 cycles, -6 dBFS on bin 10) over the model at the same tone, length and warm-up: 63.96 dB against 63.23 dB in the 200 kHz band. The ideal loop at the derived g reads 66.74 dB on the same record, and one record of 4096 decisions reads its SNDR within about a dB. The transistor run took 5556 s of ngspice time on one core.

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

The drawn core is the ota with its CMFB, 24286 um^2 (signoff/ota.toml, SIGNOFF PASS with zero DRC errors and an LVS match). layout/ota.tcl places the kit's devices in rows inside guard rings, with neighbouring fingers sharing their diffusion. Every row that carries a p net has a twin row below it with the other half's devices in the same columns, so both halves get the same stubs and tracks, and the metal3 spines stand in columns of vss, p net, vss, n net, vss, with cmref and the clocks away from node C, the outputs and the inputs. The pair and the mirrors are common-centroid with dummies at the row ends, and the CMFB's MIM capacitors stand beside the rows (`make layout`, doc/ota_layout.rst). `make caps` reads the extracted netlist and fails when node C, the outputs or the inputs differ by more than 2% between the halves. On this layout they differ by 0.28, 0.74 and 0.33% (48.5, 67.6 and 19.7 fF of wiring on the p half).

.. image:: ota_layout.png

Open items
----------

signoff/pending lists what is not met or not built, with the reasons. At this release these are the OTA's offset sigma (2.10 mV against 1.3 mV), and the node-C clamp of one diode drop (R15 in doc/design_review.rst), each with its attempts in doc/failures.rst, the CMFB's loop read as a return ratio, and the third-order mode, which is not built. The model's overload records hold the OTA gain flat beyond 1.1 V of output and do not clip the integrators, so its overload recovery is optimistic.
