Design failures
===============

Switch resistance at mid-supply
-------------------------------

The transmission gate with standard-threshold devices (nMOS 8/0.15 um, pMOS 24/0.15 um) measured 10.6 kohm at 0.8 to 1.0 V at ss_cold, 1.62 V, against a budget of 600 ohm, because both devices are near threshold there. Low-threshold devices of 4/0.35 um and 8/0.35 um still reached about 2.7 kohm near 0.9 V in a 0.01 V sweep. The switch is now nfet_01v8_lvt 40/0.15 um and pfet_01v8_lvt 48/0.35 um, and tgate_dc reads at most 474 ohm over 0.2 to 1.4 V at ss_cold.

Phase margin of the OTA in the hold
-----------------------------------

The first OTA (tail 50 uA, k = 0.55, output mirror ratio 3, mirrors 0.5 um long) gave 42 deg in ph2 and 23 deg in the ph1 hold at tt (ota_loop). The diode node C lagged 45 deg at the 160 MHz hold crossover. Three attempts were made.

1. Low-threshold mirror devices at 0.35 um raised the margins to 61 and 39 deg, but the short output devices dropped the DC gain to 31 dB (ota_ac), so they were taken out again.
2. Doubling the tail to 100 uA with k = 0.5 and the output ratio cut to 1, with the cross mirror at half the diode current, gave 59 and 46 deg at a 70 MHz crossover.
3. A hold load of 0.6 pF, switched onto each integrator output in ph1, brought the hold to the crossover of ph2. With the CMFB pull-down at 2 um and the pull-up at 0.6 um for output resistance, ota_loop reads 61.2 deg in ph2 and 59.9 deg in the hold at tt, and at least 59.9 deg at every corner, with a DC gain of 52.5 dB.

CMFB reference offset
---------------------

With the pull-up at 0.6 um the output branch carries less than its width ratio suggests, so the CMFB pull-down at the replica density needed a gate voltage 70 mV below the CMFB reference (ota_ac at tt, first check of R18). The SC CMFB would have moved the output common mode by as much. The pull-down was narrowed from 5.2 to 3 um, which leaves 20 mV at tt.

CMFB switches at ss_cold
------------------------

integ_step failed its operating-point check at ss_cold, with the first integrator's output common mode at 0.957 V against 0.833 V. The CMFB switches were minimum standard-threshold devices, which barely conduct at 0.8 V at ss_cold, 1.62 V, so the refresh capacitors never reached their charge. They are now low-threshold devices (nMOS 1/0.15 um, pMOS 2/0.35 um), and the output common mode there is 0.805 V.

Decision read below zero
------------------------

The first whole-modulator run at tt stopped at cycle 20 with "no decision", because the deck took a level below 0 V as a failed measurement, and dout had undershot to -0.5 uV. The deck now starts each read at -10 V and fails only below -1 V.

Gain over the swing at ss_hot
-----------------------------

ota_ac read 38.9 dB at a differential output of 1.1 V at ss_hot, against the 40 dB of the gain_swing row. At 0.26 V on the low output, the class-AB pull-down (2/1 um, saturation voltage 0.24 V) left saturation. Widening the cross-mirror diodes and pull-downs to 6/1 um brought the gain there to 42.7 dB, and it cost 1.5 deg of the hold margin (ota_loop, 58.5 deg at tt).

CMFB check over mismatch
------------------------

After the pull-down and vcmi changes, 2 of 20 mismatch samples of ota_ac at tt failed the operating-point check, with the CMFB gate 53 mV off the CMFB reference (the nominal difference was 28 mV, and its sigma over the samples 18 mV). The CMFB pull-down was narrowed from 3 to 2.4 um, which centres the difference within 12 mV at every corner, and every one of the 20 samples now passes.

Node-C clamp (R15), three attempts
----------------------------------

The clamp kept from the first cell stacks a pMOS and an nMOS diode over its sink, so at ss_cold, 1.62 V, the sink has about 1 mV across it and the clamp takes no current. A DC sweep of the ota with its outputs held at vcmo and its input difference swept (a deck run by hand at ss_cold, not kept in the project) read node C at 0.356 V at rest with 20.8 uA in the diode, 0.474 V and 3.7 uA at 0.3 V of input difference, and clamp currents below 1 nA over the whole sweep. Node C rests 1.26 V below the supply at ss_cold, because the standard pMOS diode at L = 0.5 um has a threshold near 1 V there; 0.36 V is below the threshold of every 1.8 V nMOS of the kit, so no clamp that turns on with node C's own voltage fits beside the standard-threshold mirror. Three attempts were made and none is in the circuit.

1. Low-threshold mirror (M5, M6, M9 to M12 pfet_01v8_lvt) with a one-diode replica, a low-threshold nMOS follower and low-threshold nMOS clamp diodes on a 40 uA tail. Node C rests at 0.80 V at ss_cold and the clamp takes kI within 0.12 V of rest there (0.14 V at tt, 0.16 V at ss_hot), and the hold margin rose to 65.2 deg at tt (ota_loop). But the open-loop gain fell to 38.8 dB at ss_hot and 39.3 dB at ss_cold (ota_ac), against the 45 dB of ota_gain, and gain_swing_db to 28.1 dB. Without the clamp diodes the low-threshold mirror alone gave 43.4 dB at ss_hot; with all mirror devices at L = 1 um, 48.2 dB but 33.3 dB over the swing and a CMFB gate 135 mV off its reference.
2. Current-sensing clamp on the standard mirror: a 2/0.5 um pMOS beside M5 senses a quarter of the diode current, an nMOS mirror subtracts it from a 3 uA threshold current, and the shortfall, mirrored 16 times by a 16/0.5 um nMOS, sinks current from node C. In DC it does what R15 asks: node C rises 0.091 V at ss_cold and 0.126 V at tt at full input difference, with 6 uA left in the diode; gain (51.9 dB at ss_hot) and margins (57.1 deg at tt, 56.6 deg at ff_cold) hold, because the clamp is off at rest. In integ_step, though, the threshold node charges with 3 uA into the gate of the 16/0.5 um sink and the clamp acts only 8 ns after the step, when node C is already falling back; it then pulls node C 40 mV below rest and releases slowly, and settling grew from 20.6 to 27.0 ns at ss_cold (integ_settle, 25 ns).
3. The same clamp with the threshold node made fast (sink 8/0.15 um, diode 0.5/0.15 um): the clamp loop, with a loop gain of 4 and three poles between 200 and 500 MHz, oscillated at about 170 MHz in integ_step at ss_cold, before the step as well as after it.

Analysis: a passive clamp needs node C above an nMOS threshold, which only the low-threshold mirror gives, and that mirror costs more gain than the rows allow; an active clamp on the standard mirror needs a loop gain of at least 2.5 to hold the diode alive within 0.1 V, and with node C as the slowest pole such a loop is either slower than the settling budget or unstable. The first cell's clamp is left as it was, settling is met without a working clamp (20.6 ns at ss_cold in the last whole sign-off run), and the repair stays listed in signoff/pending under ota_clamp.

Phase margin on the extracted core
----------------------------------

With the ota's rows moved to the netlist extracted from layout/ota.tcl, ota_loop read 53.8 deg at tt (ota_pm, 55 deg), against 58.3 deg on the schematic. Extraction gave node C 58 fF of wiring and the class-AB mirror nodes (dn, dp) 34 fF, where the schematic had estimated 3 fF and none. Each finger is its own device, so the pair and the mirrors also carry about twice the drain junction of the schematic's shared fingers. Three attempts were made (`signoff sim signoff/modulator.toml ota_loop` at tt and ff_cold after each).

1. Rows reordered, with the class-AB row beside the mirror row, the clamp diodes beside the pair and the cross mirrors in the middle of their row; tracks narrowed to 0.2 um at a 1 um pitch. Node C came to 51 fF and the margin to 54.9 deg at tt.
2. The shunt narrowed from 10 to 8.6 um (k from 0.48 to 0.41), which raises the diode current and so the node-C pole: 55.7 deg at tt. At k = 0.36 the margin was 56.2 deg, but gain_swing_db fell to 40.5 dB at ss_hot against its 40 dB, so k stays at 0.41 (41.7 dB there).
3. Each spine placed just right of the rows that it joins, instead of all beyond the widest row, and the pair split into two rows of ABBA twice: the class-AB mirror nodes came to 13 fF and the margin to 55.75 deg at tt and 55.72 deg at ff_cold.

The row is met on the extracted core after the third attempt, with less than 1 deg to spare. Shared-diffusion fingers for the pair and the node-C mirrors would give back the junction capacitance, but they are not drawn.

Settling on the extracted core
------------------------------

The first whole sign-off run on the extracted core read integ_settle 26.5 ns at ss_cold (25 ns), where the schematic gave 17.3 ns at the same sizes. The output overshot by 25 mV after slewing and rang down. On the starved side, node C rose to about 1.0 V and came back 2 ns later than on the schematic, because the extracted node carries about 50 fF more, and the class-AB pull-down of the other output (through dp) followed it late. At ss_cold the clamp's stack leaves its sink in triode (R15), so the clamp diodes M26 and M27 act only as plain nMOS diodes that stop node C near 1 V. Three attempts were made (integ_step at ss_cold on the extracted core, with ota_ac at ss_hot and ota_loop at tt after each).

1. Clamp diodes from 0.5/1 to 2/1 um (1/8 of the follower's density): 23.3 ns in a copy of the run with only the two devices changed, 25.2 ns once they were drawn.
2. Clamp diodes at 4/1 um (1/4 of the follower's density): 24.9 ns, gain 50.8 dB and gain_swing_db 41.4 dB at ss_hot, margin 56.6 deg at tt. The current that the wider diodes take at rest also raises the node-C pole.
3. The same sizes in the whole sign-off run: 24.93 ns at ss_cold and 15.6 ns at ss_hot, with the margin 56.3 deg at its lowest corner (ss_cold) and 55.9 deg over the mismatch samples.

The margin is a tenth of a nanosecond. A clamp that holds node C within 0.1 V of rest (R15) would remove the slow recovery, and so would fingers that share their drains.

Offset sigma
------------

ota_offset read 1.96 mV over its 20 samples on the extracted core, against the 1.3 mV of its row, and 1.29 mV on the schematic at k = 0.41 with the clamp diodes at 0.5/1 um. With the clamp diodes at 4/1 um the whole sign-off run reads 2.10 mV. The two runs draw different samples. The offset's sensitivity to each device's threshold was read at tt from ota_ac with one threshold moved by 1 mV at a time (a copy of the deck), and multiplied by the kit's mismatch term (3.36 mV um for the nMOS, 5.86 mV um for the pMOS, over the square root of the gate area):

======== ============= ========== ================
Devices  Sensitivity   Sigma Vt   Share of sigma^2
======== ============= ========== ================
M3, M4   1.00          0.48 mV    0.47 mV^2
M5, M6   0.28          2.93 mV    1.36 mV^2
M7, M8   0.13          1.41 mV    0.07 mV^2
M9, M10  0.18          2.67 mV    0.46 mV^2
M11, M12 0.11          4.14 mV    0.45 mV^2
M13-M16  0.19          1.37 mV    0.26 mV^2
M17, M18 0.06          1.53 mV    0.02 mV^2
======== ============= ========== ================

The sum is 3.08 mV^2, a sigma of 1.76 mV, so the schematic's 1.23 mV of the earlier sign-off run and its 1.29 mV now were low draws, and the design does not hold 1.3 mV. The node-C diodes lead. Quartering their share needs four times their gate area, which puts about 100 fF more on node C, where the extracted margin has less than 2 deg to spare. The row stays pending with this analysis. The attempts on record are the pair at 48/1 um with the diode at 26 uA (1.23 mV on the schematic), the shunt narrowed to k = 0.41 (1.29 mV on the schematic) and the drawn core (1.96 mV).

Operating point of ota_loop over mismatch
-----------------------------------------

On the extracted core, mismatch sample 10 of ota_loop at tt stopped with "Transient op failed, timestep too small", after a singular matrix at the bias cell's kick node. The switched-capacitor nodes of the held phases have no DC path. The deck now sets rshunt to 1e12 ohm, with which that sample reads 55.4 deg.

Comparator deciding on a kicked input (R19)
-------------------------------------------

The comparator was clocked by ph1, whose rising edge also connects the second integrator's hold load. That load's free plate had followed the output through ph2, so its reconnection to vcmo drags y2 back by a large part of the last cycle's change while the comparator decides. The comp bench now drives the comparator from integ2 with its network, phases, hold load and dac select, and steps y2 by 0.5 V in the measured ph2 to end at +10 mV. On the circuit with the ph1 clock (`signoff sim signoff/modulator.toml comp --corner tt`, extracted ota), y2 had moved by -186 mV 1 ns after ph1 rose and the comparator decided -1 on the settled +10 mV, so no decide_ns could be read. The old bench drove the comparator from an estimated 2 kohm and 0.3 pF and read 1.02 ns at ss_cold.

The first repair clocked the comparator by ph2b, so that it decided at the end of ph2, before ph1 switches anything onto y2, with the SR latch holding the decision until the feedback capacitors take their reference in the next ph2. The same bench read the following with it.

======== ========== ==================
Corner   decide_ns  Change of y2
======== ========== ==================
tt       0.47 ns    0.03 mV
ss_hot   0.66 ns    0.04 mV
ss_cold  0.70 ns    0.03 mV
ff_cold  0.38 ns    0.16 mV
======== ========== ==================

That clock had two side effects, which the first whole sign-off run after it showed. The comparator's kick arrived while the second integrator's top-plate switch was opening, and part of it stayed in the held y2, so the resonator capacitor sampled a y2 that was moved by an amount with the decision's sign. integ_coef read g = 0.00179 at ff_cold against 0.00344 with the same tree clocked by ph1 (resonator_g asks for 0.002 to 0.006), while tt and the slow corners were unchanged. Also, the new decision reached the dac select while ph2d still held the bottom-plate switches for about 0.7 ns, so the select pulsed on the feedback capacitors' free plates and drew about 10 uA more from each reference and 34 uA more from the supply at tt (mod_dc at x = +0.5, 543.6 against 509.8 uA).

The comparator is now clocked by ph2db, which rises once ph2d has fallen, so every switch of ph2 is open before the comparator kicks y2, the held y2 is restored by its amplifier, and the decision reaches the select only after ph2d has closed it. The decision must still complete before ph1 rises, and the comp bench reads the following with ph2db (`signoff sim` at each corner).

======== ========== ==================
Corner   decide_ns  Change of y2
======== ========== ==================
tt       0.48 ns    0.34 mV
ss_hot   0.67 ns    0.07 mV
ss_cold  0.73 ns    0.10 mV
ff_cold  0.37 ns    0.35 mV
======== ========== ==================

integ_coef reads g = 0.00319 at ff_cold with ph2db. The margin to ph1 is now the gap less the delay of ph2d and the decision, about 0.15 ns at ff_cold, and the row comp_input_settled holds the change of y2 up to the decision at every corner.

Common-mode check of the whole-modulator run
--------------------------------------------

mod_dc compared each integrator's output common mode with vcmo at one instant, the end of ph2 before the measured cycles, and failed beyond 50 mV. In the first whole sign-off run after the comparator's clock moved to ph2b, mismatch sample 1 at tt and x = +0.5 read the first integrator 50.3 mV above vcmo at that instant, and the run failed. At a single instant the common mode also holds the part of the signal swing that mismatch turns into common mode, and vcmo itself carries the kick of the bottom-plate switches. The deck now compares the mean of each common mode less vcmo over the 256 measured cycles with the same 50 mV, and still prints the levels at the instant. The same sample, run again from the sign-off's own deck with the new check (ngspice on a copy of its run folder), reads a mean of 2.3 mV for the first integrator and 38.4 mV for the second.

The mean hid what it was meant to check, because the signal-dependent common mode at the sampling instants is what takes the output swing. mod_dc now reads cm_dev_mv, the largest abs(common mode - vcmo) of either integrator 1 ns before every fall of ph2 in the 256 measured cycles, and prints the mean (cm_mean_mv) beside it. The rows cm_dev (every corner) and cm_dev_mismatch (5 samples at tt) hold cm_dev_mv to 50 mV at x = -0.5 and +0.5 and share the runs of dc_mean and dc_mean_mismatch. The first run of the new reading (`signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 0`) gives 35.7 mV at the ends of ph2 against a mean of 22.3 mV.

In the whole sign-off run of this tree (`bash .ci/run` on a clean clone), cm_dev_mv read 23 to 39 mV at every corner and 21 to 36 mV in eight of the ten mismatch runs, and 50.4 and 50.1 mV in mismatch samples 1 and 3 at tt, x = +0.5 (sample 1 is the one that had failed the single-instant check). The row cm_dev_mismatch is therefore missed by up to 0.4 mV. In every run the largest deviation is at x = +0.5, from 34 to 38 mV at the corners against 23 to 25 mV at x = -0.5, so the common mode moves with the sign of the signal.

The same four runs, made again with `signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 3`, read 35.7 mV nominal and 50.4, 29.7 and 50.1 mV in samples 1 to 3. In all of them the first integrator sets the figure, and the deviation is mostly a fixed offset: at the ends of ph2 its common mode averages 27.9 mV above vcmo nominal and 40.0 mV in sample 1, with a spread of 2.5 to 3 mV (standard deviation) and a largest reading about 10 mV above the average. To find where the offset comes from, each run folder's deck was copied and run by ngspice for 96 cycles with the CMFB nodes saved. The first integrator's offset splits into two parts:

- the gate voltage that M17 and M18 need, against cmref: 9 mV nominal at the ends of ph2 and 18.5 mV in sample 1. ota_ac reads the same 9 mV at rest, so this part is the CMFB reference offset, and mismatch moves it;
- the excess of the voltage on C1 and C2 over the refresh voltage vcmo - cmref: 19 mV nominal and 21 mV in sample 1.

The excess is charge injection by the bottom-plate switches. When ph1 falls, M36 and M38 release their channel charge onto cmfb, and when ph2 falls, M37 and M39 release theirs onto the bottom plates of C3 and C4, which then bring a voltage above vcmo - cmref back to cmfb. Both pull cmfb down, and the loop answers by raising the output common mode. Only about two thirds of an output step reaches cmfb (M17, M18 and the wiring load the node), so the output must move by about 1.5 times any change of the gate voltage. On the copied netlists, a shorted half-size dummy on cmfb gated by ph1b lowered the offset at the ends of ph2 from 27.9 to 22.8 mV nominal, and with two more dummies on botp and botn gated by ph2b it fell to 13.0 mV, with the excess at about 1 mV. A pMOS beside M36 and M38 instead, as a complementary switch, left it at 29.3 mV.

1. Four shorted dummies (nfet_01v8_lvt 0.5/0.15 um): two on cmfb gated by ph1b, one on botp and one on botn gated by ph2b, each placed beside its switch in the bottom row of the layout. At x = +0.5 (`signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 5`) cm_dev_mv read 21.3 mV nominal and 24.0, 33.8, 38.1, 14.5 and 11.6 mV in samples 1 to 5. The draws follow the extracted netlist, which changed, so these are not the same draws as the samples before, and the same holds for attempt 3. But integ_step at ss_cold read 25.24 ns against the 25 ns of integ_settle (24.93 ns before), and the settling at tt in the same nominal run rose from 15.38 to 15.77 ns. The ph1b and ph2b spines had been stretched from the top row to the bottom row and crossed over the other rows, which added 3.5 fF to node C, 3.2 fF to each output and 1.8 fF to dn and dp (`signoff extract signoff/ota.toml ota`). The same netlist with the four dummies deleted read 25.23 ns (ngspice on a copy of the run folder), so the cost came from the wiring and not from the dummies. x = -0.5, ota_ac, ota_loop and ota_offset were not run for this attempt.
2. The same dummies with the ph1b and ph2b spines moved to the right of every row. Placed beside the spine of botn, ph1b coupled 5 fF onto it, and integ_step at ss_cold failed its operating-point check with the output common mode 61 mV above vcmo. With the vdd and vss spines between them and the refresh plates' spines, node C carries 0.5 to 0.7 fF more than before and each output 1.5 fF more, and integ_step at ss_cold read 25.04 ns, still above 25 ns. No whole-modulator run was made for this attempt.
3. The bottom-plate switches M36 to M39 narrowed from 1 to 0.42 um, the smallest width of the device, which more than halves their channel and overlap charge and leaves every other device and track of the layout where it was. At x = +0.5 cm_dev_mv reads 32.3 mV nominal and 40.4, 43.7, 28.5, 36.3 and 34.8 mV in samples 1 to 5 (`signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 5`). The nominal offset falls by only 3.4 mV, because the excess on C1 and C2 is only partly removed, but every sample stays below 50 mV. integ_step reads 24.93 ns at ss_cold and 15.61 ns at ss_hot, as before (`signoff sim signoff/modulator.toml integ_step --corner ss_cold`, and ss_hot), and 15.38 ns at tt in the nominal run. ota_ac at ss_hot reads 50.79 dB of gain and 41.43 dB over the swing, and ota_loop at ss_hot 69.14 deg and a CMFB margin of 81.44 deg. Over 20 mismatch samples of ota_ac at tt the gain is at least 51.03 dB and the offset sigma 1.54 mV, against 2.10 mV in the whole sign-off run, whose draws were different. At x = -0.5 cm_dev_mv reads 18.7 mV nominal and 25.2, 35.3, 21.1, 25.4 and 26.8 mV in samples 1 to 5 (the same command at xin=-0.5), so cm_dev_mismatch is met at both inputs, by 6.3 mV at its worst (x = +0.5, sample 2). `signoff run signoff/ota.toml` ends SIGNOFF PASS on the changed cell. Most of the remaining offset is the CMFB reference offset and its mismatch, and the part of the injection that the narrower switches still release.

The whole CI run of that circuit (`bash .ci/run` on a clean clone on 2026-12-24) met cm_dev at every corner (at most 40.2 mV, ss_cold, x = +0.5) and cm_dev_mismatch (at most 42.7 mV, tt, x = +0.5, sample 2), but comp could not bring y2 to its -0.1 mV level at ff_cold. In eight tuning passes y2 at the end of the measured ph2 read +0.15, -0.23, -0.21, -0.25, +0.02, +0.15, -0.24 and -0.19 mV against -0.1 mV with a tolerance of 0.07 mV, so the run gave no value and comp_input_settled and comp_window failed. With 16 passes allowed (the same deck with only the count changed, `signoff sim signoff/modulator.toml comp --corner ff_cold`), the ninth and tenth passes read -0.17 and +0.11 mV, and the run was stopped there. The end level jumps across the band, so more passes do not cure it. On the circuit with the 1 um switches, comp is met at all four corners (margins 0.86, 0.94, 0.87 and 0.69 ns at tt, ss_hot, ss_cold and ff_cold, the same command at each corner). The narrowing was therefore taken back, and the circuit keeps the 1 um switches. With integ2's hold load on hold and the 1 um switches, the mod_dc runs of the CI run of 2026-12-24 on a clean clone read cm_dev_mismatch at most 47.3 mV (tt, x = +0.5, sample 3; sample 1 reads 46.9 mV) and cm_dev at most 38.7 mV (ff_cold, x = +0.5), so both rows are met on the landed circuit, against 50.4 mV with the hold load on ph1. A comp deck whose tuning lands on 0.1 mV despite the jumps at ff_cold would let the narrowing come back.

Settling read against a kicked final value at ff_cold
-----------------------------------------------------

integ_step took its final value where ph2 falls through half the supply. At ff_cold, with the fastest edges, the falling edge has already kicked the output by 0.6% of the step at that crossing, so the output entered the 0.5% band around that value only at the end of the long ph2 and settle_ns read 98.94 ns. The row integ_settle is judged only at ss_hot and ss_cold and did not see it, but the model's settling fit did: model_sndr and model_agree failed their 10% check at ff_cold in the first whole sign-off run after the fit was added (the model's law reached only 86.04 ns). The final value is now read 1 ns before that crossing. On the same waveforms of that run, settle_ns reads 13.24 ns at ff_cold (98.94 before), 15.38 ns at tt (15.48) and is unchanged at ss_hot (15.61 ns) and ss_cold (24.93 ns).

Decision after the hold load at ss_cold
---------------------------------------

Clocked by ph2db, the comparator must resolve before the first switch that loads y2. In the circuit that was landed that was integ2's hold load, switched on ph1. comp was extended to drive the comparator at +0.1 and -0.1 mV after a 0.5 V step of y2 against the decision before, and to print the change of y2 from the end of ph2 to the later output's crossing and the time from that crossing to the first switch onto y2. The tuning of y2 holds each level within 0.07 mV, because at ff_cold y2 at the end of ph2 jumps by about 0.12 mV between neighbouring input steps. On that circuit (`signoff sim` of comp at each corner, with the hold load on ph1):

======== ================== =============== ==================
Corner   Decision at +-0.1  Margin to ph1   Change of y2
======== ================== =============== ==================
tt       0.56, 0.53 ns      0.12, 0.14 ns   0.59, 0.63 mV
ss_hot   0.85, 0.83 ns      0.03, 0.05 ns   0.06, 0.19 mV
ss_cold  1.04, 1.09 ns      -0.16, -0.21 ns 144, 185 mV
ff_cold  0.43, 0.41 ns      0.10, 0.12 ns   0.62, 0.63 mV
======== ================== =============== ==================

At ss_cold the later output crossed 0.16 and 0.21 ns after the hold load was connected, and y2 had moved by up to 185 mV by then. The decision still followed y2, because the latch was already leaning, but below about 0.1 mV it would follow the kick. integ2's hold-load switches (S8p, S8n) now close on ph1d, which rises about 0.7 ns after ph1 and is also the phase on which Cg samples y2, so nothing loads y2 before ph1d. The hold load keeps its purpose in ph1. After the change (same runs, margin to ph1d):

======== ================== =============== ==================
Corner   Decision at +-0.1  Margin to ph1d  Change of y2
======== ================== =============== ==================
tt       0.56, 0.54 ns      0.87, 0.89 ns   0.59, 0.63 mV
ss_hot   0.85, 0.83 ns      0.95, 0.97 ns   0.41, 0.24 mV
ss_cold  1.05, 1.09 ns      0.93, 0.89 ns   0.36, 0.06 mV
ff_cold  0.42, 0.41 ns      0.70, 0.71 ns   0.61, 0.64 mV
======== ================== =============== ==================

The repair cost the first integrator its settling margin. integ_step at ss_cold read 25.04 ns with the hold load on ph1d against 24.93 ns with it on ph1 (`signoff sim signoff/modulator.toml integ_step --corner ss_cold`, both circuits), above the 25 ns of integ_settle. The hold-load switch now opens on ph1d's fall, 0.7 ns before ph2 rises instead of 1.4 ns, and its charge on vcmo is then still settling when integ1's bottom plates join vcmo in ph2. The change was taken back, so the circuit is again the one of the first table, and comp_input_settled (now read at +-0.1 mV) and comp_window fail at ss_cold and stand in signoff/pending. A repair that keeps both rows needs the hold load to close late and open early (a phase that rises with ph1d and falls with ph1, which the clock generator does not make), a wider gap from ph2 to ph1 alone, or a comparator that regenerates about 0.3 ns faster at ss_cold. A test of the netlists checks that comp reads its window up to the first phase that switches onto y2.

The hold load now switches on a phase of its own, hold, which is high while ph1 and ph1d are both high. integ2 makes it beside its switches, from a NAND of ph1 and ph1d (holdb) and a NOR of ph1b and ph1db (hold), so that each complement comes from one gate and both follow ph1's fall together. The switch thus closes a gate delay after ph1d rises, as in the ph1d attempt, and opens a gate delay after ph1 falls, as in the landed circuit. The first switch that loads y2 is now the resonator's Cg in integ1, on ph1d, and comp reads its window up to ph1d. The gate was placed in integ2 and not in clockgen, because only the two hold-load switches use it and clockgen's ports, benches and clock rows then stay as they are. The clock bench still passed at ss_cold and ff_cold (`signoff sim signoff/modulator.toml clock --corner C --samples 0`).

A copy of comp's deck stopped after 200 ns, with the edges of cycle 2 read at half the supply, gives the timing of hold:

======== ============== ================ ============== ================ =============
Corner   ph1d after ph1 hold after ph1d  hold after ph1 holdb after ph1  ph2 after hold
         (rising)       (rising)         (falling)      (rising)         (falling)
======== ============== ================ ============== ================ =============
ss_cold  1.16 ns        0.23 ns          0.07 ns        0.09 ns          1.70 ns
ff_cold  0.61 ns        0.09 ns          0.04 ns        0.05 ns          1.04 ns
======== ============== ================ ============== ================ =============

With hold (`signoff sim signoff/modulator.toml comp --corner C --samples 0`, margin to ph1d):

======== ================== =============== ==================
Corner   Decision at +-0.1  Margin to ph1d  Change of y2
======== ================== =============== ==================
tt       0.56, 0.54 ns      0.86, 0.88 ns   0.59, 0.64 mV
ss_hot   0.85, 0.86 ns      0.94, 0.94 ns   0.39, 0.17 mV
ss_cold  1.05, 1.09 ns      0.92, 0.87 ns   0.36, 0.06 mV
ff_cold  0.42, 0.41 ns      0.69, 0.70 ns   0.62, 0.65 mV
======== ================== =============== ==================

comp_decide reads 0.67 ns at ss_hot and 0.73 ns at ss_cold. integ_step reads 24.93 ns at ss_cold, as with the hold load on ph1, and 15.61 ns at ss_hot (`signoff sim signoff/modulator.toml integ_step --corner C --samples 0`). settle_ns is the first sample of the bench's 0.1 ns grid inside the band. Interpolated between the samples of step.txt, the entry into the band at ss_cold moved from 24.85 ns with the hold load on ph1 to 24.92 ns with it on hold, so the later opening costs about 0.07 ns, which the grid hides, and the row keeps about 0.01 ns before the next sample at 25.03 ns. The bench's hold error (y1 at the next fall of ph1 against the end of the long ph2, not a row) rose at ss_cold from 0.0015% to 0.031% of the step, which was not looked into further. integ_coef reads g = 0.0039 at tt and 0.0032 at ff_cold, as before (`signoff sim signoff/modulator.toml integ_coef --corner C --samples 0`). `signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 0` reads a weighted mean error of 0.39%, 0.93 mW, a model agreement of 0.06% and a common mode of 33.2 mV at the ends of ph2, all met. Both rows are met at every corner, and they are no longer listed in signoff/pending. `signoff sim signoff/modulator.toml model_sndr --corner ss_cold --samples 0` reads 63.01 dB, with settle_ns 24.93 ns against the model's 24.93 ns and a residual at the end of ph2 of 0.219 mV against the model's 0.242 mV, both within its checks. A whole sign-off run of this circuit has not been made, and mod_dc was run at tt alone.

Two other sizings of the gate and one check of the clock load were run on integ_step at ss_cold, each read by the same interpolation:

1. Stronger opening devices (pMOS on ph1 24 um, nMOS on ph1b 10 um) and weaker series stacks (2 and 3 um), so that hold and holdb switch earlier in ph1's fall and with sharper edges. The entry moved to 24.93 ns and settle_ns to 24.94 ns, because the gate's larger load on ph1 also moved ph2's rise against the grid.
2. Every device of the gate at 4 um (the nMOS on ph1b at 2 um), so that its opening edges are as slow as ph1's own. The entry moved to 25.00 ns and settle_ns to 25.03 ns, above the row.
3. The first sizing with two dummy switches on ph1 and ph1b in place of the two that left those lines, to tell a change of ph1's edges from the hold load's own timing. The entry read 24.92 ns, as without them, so the cost comes from when the hold load opens, not from ph1's lighter load.

The first sizing is the one in the circuit.

Offset bench driven from the second integrator
----------------------------------------------

comp_offset drove the comparator from a 2 kohm and 0.3 pF source with a clock like ph1. A first version that drives it as comp does was run once at tt (`signoff sim signoff/modulator.toml comp_offset --corner tt --samples 0` on that deck): clockgen clocks the comparator on ph2db, integ2 with the resonator's side of integ1 as its load makes y2, integ2's feedback is held at -1 and cancelled by y1 = -0.8 V, and after six cycles y1 rises by 1 mV, so that y2 should climb by 0.5 mV a cycle from -20 mV through 81 evaluations. The comparator drives a dac select of its own with the eight reference switches as its load. y2 climbed by 0.54 mV a cycle near -17 mV, but its steps shrank to about 0.1 mV by -1.5 mV, as if y2 settled towards about +2 mV, so it never reached the threshold and the deck failed on its own check (-1 at the highest input). The run took 240 s against 22 s for the staircase deck, and the model's derivation runs this bench at every corner of mod_dc and model_sndr. That version was not kept.

The second version is the present deck. integ2 has no load of integ1, and its feedback is held at -1 and cancelled by -(vrefp - vrefn) in place of y1. The bench adds to that input twice the distance from y2, read in ph1, to a behavioural staircase, so that y2 reaches the staircase's level in the next ph2. The staircase steps against every decision, by 3.2 mV for seven cycles (a reach of 22 mV), then by 1.6, 0.8 and 0.4 mV, and the last six of the 16 decisions give offset_v, the middle between the highest level read as -1 and the lowest read as +1. The deck fails when those six decisions agree, when the two levels are more than 0.5 mV apart, when offset_v is beyond 20 mV, and when q and qb agree or a sample is missing. The comparator's outputs drive a dac select on ph2d with the eight reference switches, and the comparator is the first instance of the deck, so that a mismatch sample draws its devices first, as the staircase deck did.

Since every level is set from y2 itself, y2's own drift shifts all the levels alike and does not stop the search. With the feedback held and cancelled, y2 drifted by +0.3 mV a cycle at tt and by -2.8 mV a cycle in one mismatch sample, and the drift fell by about 3% of y2 a cycle, a leak of the size that explains the shrinking steps of the first version. Two details of the deck came from its first runs:

* y2 is read as ph2 falls. At the rise of ph2db, 0.7 ns later, the opening switches of ph2 were still moving y2, by up to 0.7 mV in mismatch sample 3 at tt, while at the end of ph2 y2 stood at the staircase's level plus a drift that changed by less than 0.1 mV from one cycle to the next after the third. The level at the end of ph2 is also what the model's y2 stands for.
* The cycle bounds of the step function sit half a cycle below the parameter that sets them, because ngspice passed coarse = 7 into the expression as 7 + 9e-16, which made the eighth step 3.2 mV instead of 1.6 mV.

The figures below come from ``signoff sim signoff/modulator.toml comp_offset --corner CORNER --samples 0`` and ``--corner tt --samples 3`` on each deck, the staircase deck from its last commit, run as a second bench of a configuration under build/ that includes signoff/modulator.toml. The time is ngspice's analysis time from each log, with each run on a core of its own.

============  ==========  ===========  ===========  ==========  ===========
Run           offset_v,   offset_v,    Band, from   Time,       Time, from
              staircase   from integ2  integ2       staircase   integ2
              (mV)        (mV)         (mV)         (s)         (s)
============  ==========  ===========  ===========  ==========  ===========
tt            0.25        -0.33        0.37         16.1        41.6
ss_cold       0.25        -0.15        0.01         26.7        39.9
ff_cold       -0.25       -0.66        0.27         27.1        44.5
tt, sample 1  -9.25       -10.14       0.36         17.6        40.6
tt, sample 2  6.25        5.89         0.35         24.2        37.0
tt, sample 3  -2.75       -3.43        0.37         19.0        33.6
============  ==========  ===========  ===========  ==========  ===========

The deck driven from integ2 reads 0.36 to 0.89 mV lower in every run, 0.55 mV on average, more than the two decks' resolutions explain (0.25 mV for the staircase and at most 0.19 mV for the deck from integ2). The shift includes the movement of y2 between the end of ph2 and the decision, and its cause was not looked into further. The deck runs 16 cycles (1 us) against the staircase's 81, and at tt it takes 33 to 42 s against 16 to 19 s, so it adds about 20 s to each of the 16 derivations of a whole sign-off run, about 5 core-minutes. ``signoff sim signoff/modulator.toml model_sndr --corner tt --samples 0`` reads voffset = 0.33 mV from it, and its derivation log gives 33.4 s of analysis for the deck. That run reads an SNDR of 62.01 dB, and the same run with the staircase deck in place reads voffset = -0.25 mV and 63.84 dB, with every other parameter equal. ``model::run`` with those parameters and only the noise seed changed from 17 to each of 1 to 12 reads 62.10 to 64.38 dB with the new voffset and 60.87 to 63.93 dB with the former, so the change is inside the spread over noise seeds.

Two copies of the deck with a source in series with the comparator's positive input, run at tt under build/ in the same way, check its range. With 15 mV it reads offset_v = -15.24 mV, 14.91 mV below the deck's own -0.33 mV, which is 15 mV to within the 0.37 mV band of each reading. With 30 mV it stops with "+1 on every level, so the offset is below the range", and signoff sim reports the error.

The model's residual at the end of ph2
--------------------------------------

The model settled with one pole after slewing, and the fit bisected its time constant until that law reached the 0.5% band at integ_step's settle_ns. sdm.sv now runs integ_step's step in a step mode of its own and prints its 0.5% time and its residual one normal ph2 after ph2 rises, and model_sndr and mod_dc compare both with integ_step's waveform (within 10%, and within 10% of the 0.5% band). With the one-pole law, `signoff sim signoff/modulator.toml model_sndr --corner ss_cold --samples 0` failed on the residual. The law was still 0.94 mV short of its final value at the end of ph2, while the transistors had swung 15.2 mV past it and come back to 0.25 mV above it, and the bound there is 0.25 mV. The other three corners passed.

The law now waits for a delay, slews down to a knee and then follows a double pole that leaves the knee at the slew rate and swings past the final value once. Its overshoot and time constant are fitted so that the swing's peak and the time from that peak to the 0.5% time are the transistors', and the delay so that the peak falls when theirs does. The residual is not fitted. mod_dc makes the same check before its transistor run and was not run with either law. The table gives `signoff sim signoff/modulator.toml model_sndr --corner C --samples 0` at each corner.

======= ========== =============== =========== ================= ======== ========= ======= ========
Corner  settle_ns  model_settle_ns residual_mv model_residual_mv delay_s  overshoot tau1_s  sndr_db
======= ========== =============== =========== ================= ======== ========= ======= ========
tt      15.48      15.48           -0.012      0.001             6.00 ns  0.553     1.47 ns 61.76
ss_hot  15.61      15.62           -0.059      0.010             7.20 ns  0.399     1.68 ns 62.08
ss_cold 25.04      25.05           0.254       0.267             9.59 ns  2.121     1.62 ns 63.46
ff_cold 13.25      13.25           -0.024      0.000             4.85 ns  0.606     1.24 ns 63.30
======= ========== =============== =========== ================= ======== ========= ======= ========

Before the change the same command gave 62.72 dB at tt, 62.31 dB at ss_hot, 64.37 dB at ss_cold and 63.49 dB at ff_cold. At tt both laws leave less than 0.04 mV of any first-integrator step up to 0.7 V, so the change in sndr_db is the spread between records. The model run by hand on the tt parameters of those runs with seeds 1 to 10 gives a mean of 63.32 dB with the one-pole law, 63.22 dB with the new one and 63.14 dB with instant settling, and single records differ by up to 2 dB.

Run time of the whole modulator at ff_cold, three attempts
----------------------------------------------------------

A run of mod_dc costs about 2.5 times as much CPU at ff_cold as at tt (2.52 and 2.66 times in the 288-cycle runs below), and nearly all of the difference is time points at which Newton's method never converges. The figures below come from copies of mod_dc run by `ngspice -b` on the header that `signoff sim signoff/modulator.toml clock --corner CORNER --samples 0` writes and on the cells of the comp bench, with `rusage all` after the transient, shortened to 48 cycles unless 288 are named, at x = +0.5. A run with the iteration limit raised from 100 to 200 (`option itl4=200`, because ngspice never stops a time point below 100 iterations) takes 73,477 more iterations at ff_cold and 506 more at tt, so 735 time points at ff_cold and 5 at tt spend their full 100 iterations and are then retried with an eighth of the step.

================= ======= ======== ========== ================== =====
Run, 48 cycles    Points  Rejected Iterations Iterations a point CPU
================= ======= ======== ========== ================== =====
tt                14,718  2,569    56,266     3.82               61 s
ff_cold           18,985  3,762    143,464    7.56               114 s
ff_cold, itl4=200 19,048  3,778    216,941    11.39              175 s
================= ======= ======== ========== ================== =====

The extra iterations fall at the clock edges. Counted in 2.5 ns windows of the cycle (the same deck, stopped and resumed at each window, which adds points of its own), the 2.5 ns after clk starts to rise take 46,606 iterations at ff_cold against 12,802 at tt, and the 5 ns around its fall 46,923 against 18,913, while every quiet window takes about 2 iterations a point at both corners. The clock bench alone, run with the same largest step as mod_dc (`tran 1n 420n` in place of its 10 ps step), repeats the ratio with 7.92 iterations a point at ff_cold against 4.03 at tt and 86 such time points against none. With parts of clockgen removed the failures stay, down to the first inverter of clk alone (7 in 420 ns at ff_cold), and they stay with its pMOS replaced by a 20 kohm pull-up and go with its nMOS replaced.

The cause is the kit's nfet_01v8 at L = 0.15 um at -20 C and below. An operating point of one such nMOS (1/0.15 um) with its gate at the supply and a 20 kohm pull-up on its drain takes 131 iterations at ff_cold, where plain Newton fails after 100 and gmin stepping finds the answer (68.2 mV), against 8 at tt. The same point fails at tt at -40 C and at ff at -20 C, and converges at ff at 0 C (11 iterations). It fails for every width from 0.7 um up, for nfet_01v8_lvt as well, and with the drain at 0.14 V behind 10 kohm, but not at 0.27 V behind 5 kohm; with the drain held by a source it converges at every voltage, and it converges at L = 0.18 um and above. In a copy of the model bin used (L 0.15 to 0.18 um, W 1 to 3 um), the point converges in 8 iterations with the mobility's temperature exponent ute set to zero, fails at 27 C with u0 raised by 20%, and converges in 8 iterations at the same answer (within 0.01%) with either geometry term of pclm set to zero, which raises the effective pclm of that device from 0.13 to about 0.9. The channel-length-modulation term of this bin, at the mobility that -40 C gives, thus keeps Newton from converging in deep triode. No tolerance helps, because the operating point still fails with reltol = 0.1, vntol = 10 mV and abstol = 1 uA. In the transient every inverter of clockgen whose input finishes its rise while its output is low can meet such a point unless the step is small.

Three sets of options were run, each with both corners side by side on the same shared machine, so that their load is alike. The CPU figures still move by about 10% from run to run with that load.

1. `option chgtol=1e-15 klu` (the charge tolerance and ngspice's KLU solver), which shortens the steps where small charges move. It cut the failed points of the 48-cycle run from 735 to 259, and over 288 cycles it brought ff_cold to 1.28 and 1.37 times tt (x = +0.5 and -0.5), but it moved the weighted means by more than the 0.05% of full scale that a change of options may cost (table below). KLU alone moves them by 0.012% at both corners, and chgtol = 1e-15 alone by +0.097% at ff_cold and -0.061% at tt at x = +0.5, so the shift comes from the finer steps at the edges, not from the solver.
2. `option chgtol=3e-15` took 127,089 iterations (6.00 a point) and 110 s at ff_cold against 66,103 and 66 s at tt over 48 cycles, 1.68 times tt (1.88 times with KLU).
3. `option trtol=3` took 120,925 iterations (4.77 a point) and 127 s at ff_cold against 85,665 and 86 s at tt over 48 cycles, 1.48 times tt, but with 52% more iterations at tt than the deck as it is. It was not run over 288 cycles, and its finer steps are expected to move the means as the first attempt does.

========================== ==== ======= ======== ================== ===== =========
Run, 288 cycles            x    Points  Rejected Iterations a point CPU   Mean
========================== ==== ======= ======== ================== ===== =========
tt, deck as it is          +0.5 72,617  15,467   4.14               263 s +0.496487
ff_cold, deck as it is     +0.5 97,123  22,229   8.42               663 s +0.494307
tt, deck as it is          -0.5 72,874  15,538   4.14               273 s -0.496730
ff_cold, deck as it is     -0.5 97,173  22,332   8.41               725 s -0.494186
tt, chgtol=1e-15, KLU      +0.5 109,265 25,044   3.74               322 s +0.496003
ff_cold, chgtol=1e-15, KLU +0.5 117,327 26,953   5.08               413 s +0.495155
tt, chgtol=1e-15, KLU      -0.5 109,114 25,111   3.75               327 s -0.496245
ff_cold, chgtol=1e-15, KLU -0.5 116,757 26,697   5.09               448 s -0.495397
tt, chgtol=1e-16, KLU      +0.5 163,752 40,638   3.48               487 s +0.496124
ff_cold, chgtol=1e-16, KLU +0.5 174,572 42,354   3.65               563 s +0.495034
========================== ==== ======= ======== ================== ===== =========

The deck's options are unchanged. The means of the first attempt move away from today's in the same direction at both inputs (ff_cold 0.085% and 0.121% nearer the input, tt 0.048% and 0.049% further), which is a change of gain and not scatter of the bit pattern. With chgtol = 1e-16 they move by only 0.012% more, the scatter that KLU alone gives, so the means converge as the charge tolerance tightens, and the deck as it is reads about 0.08% of full scale off the converged mean at ff_cold and 0.04% at tt. Removing the failures at their source needs the clockgen nMOS out of that model bin (for example at L = 0.18 um, where the single device converges in 9 iterations), which changes the cell and its delays and was not done. Without the 735 failed points the 48-cycle run at ff_cold would take about 70,000 iterations, 1.24 times tt, so a CPU ratio of about 1.2 to 1.3 is expected.

Balancing the drawn core
------------------------

The layout of doc/ota_layout.rst was reached in three attempts. Each figure below is from `signoff extract signoff/ota.toml ota` and `signoff sim signoff/modulator.toml integ_step --corner ss_cold --samples 0` on the layout of that attempt. The previous layout read node C 49.8 and 54.0 fF of wiring, the outputs 52.1 and 53.8 fF, dp and dn 13.9 and 13.3 fF, and integ_step 24.93 ns at ss_cold (integ_settle, 25 ns).

1. Twin rows with shared diffusion, and one order of spines for the whole height (each pair between vss shields at 2 um, the CMFB nets and the clocks between the bias nets and the outputs). The halves were equal, but every track ran to a spine up to 60 um right of the rows: node C 63.0 fF, the outputs 99.8 fF, dp and dn 31 fF, and integ_step read 25.13 ns.
2. Pairs of different heights sharing spine columns, the class-AB rows beside the mirror rows, and the widest row (the tail) split in two: node C 53.3 fF, the outputs 66.1 fF, dp and dn 26.3 fF, and 24.13 ns.
3. Each diode whose drain strip is its own joined to its gate on metal1, which removes a track from one channel of its row (node C in the mirror and pair rows, dp and dn in the class-AB rows): node C 45.8 fF, the outputs 64.5 fF, dp and dn 20.3 fF, and 23.53 ns.

Moving the references of cmref and clampref out of the twin rows, which had put cmref beside ca in one of them and beside outn in another, and lengthening the n-half capacitor straps gave the final layout: 23.72 ns at ss_cold and 16.20 ns at ss_hot (15.61 ns before).

The two fingers that R28 asks of M11 to M18 cost gain. ota_ac reads 50.70 dB at tt against 51.36 dB before, and gain_swing_db 40.71 dB at ss_hot against its 40 dB (`signoff sim signoff/modulator.toml ota_ac --corner ss_hot --samples 0`). The cause was found with ngspice on copies of that run's folder, in which each pair of fingers of the extracted netlist was put back as one finger of twice the width. Merged class-AB mirrors (M13 to M16) raised gain_swing_db by 0.99 dB, merged CMFB pull-downs by 0.09 dB, and merged cross mirrors lowered it by 0.33 dB. With all three merged it equals the previous layout's netlist run the same way (40.94 dB in both copies, 0.48 dB below signoff's own figure for the same netlist). A finger of 3/1 um falls in another bin of the kit's nfet_01v8 model than one of 6/1 um. The row is met by 0.71 dB, and a wider class-AB mirror would change the sizes of the schematic, so it was left as it is.

Solver options of the whole-modulator run
-----------------------------------------

The budget of 150 core-minutes for CI is not met by solver options. mod_dc now runs on KLU, which takes 14 to 30% off a run of the whole modulator and about a quarter off integ_coef and integ_step, so CI is expected to take about 255 to 350 core-minutes (figures and commands in doc/derivation.rst, Solver of the whole-modulator run). Three further options were measured on 48-cycle copies of mod_dc at x = +0.5 and dropped:

1. ``.option itl4=20`` ran exactly the 143,604 iterations of the deck at ff_cold. ngspice raises a Newton limit below 100 to 100, so the roughly 717 time points of 48 cycles that fail at ff_cold cannot be made to give up sooner. ``itl4=200`` took 215,323 iterations, which counts them.
2. ``.option klu bypass=0`` took 156.2 s at ff_cold against 100.4 and 103.6 s with KLU and bypass, because without bypass every device is evaluated in every iteration.
3. KLU in the clock and comp_offset decks of the derivation made them slower at tt (25.8 against 21.6 s and 42.4 against 30.8 s), and comp_offset took 52,928 Newton iterations against 37,366. Those two decks keep the default solver.

About 430,000 of the 816,000 Newton iterations of a 288-cycle run at ff_cold (scaled from the 48-cycle count) are spent at those failing points, and they can only be removed at their source, the clockgen nMOS at L = 0.15 um (Run time of the whole modulator at ff_cold, three attempts). The rest of the gap is the number and length of the whole-modulator runs, which are unchanged.

Settling margin, offset and stretch gain
----------------------------------------

The drawn core met integ_settle with 0.07 ns to spare (24.93 ns at ss_cold against 25 ns), and the project's own row integ_settle_margin now asks for 22.5 ns at ss_hot and ss_cold. Every figure in this section comes from ``signoff sim signoff/modulator.toml BENCH --corner C --samples 0`` on the extracted core, integ_step at ss_cold and ss_hot, ota_ac at tt and ss_hot and ota_loop at tt and ff_cold, and the offset sigma from ``signoff sim signoff/modulator.toml ota_ac --corner tt --samples 20``. A dash marks a bench that was not run for that change.

Settling
~~~~~~~~

In integ_step at ss_cold the differential output first moves 0.23 V the wrong way as ph2 connects the sampling capacitors, then slews at about 60 V/us for 17 ns, passes its final value by 3% and comes back with a time constant near 3 ns (the waveform that the bench writes). Most of the 24.93 ns is slewing, and the slew is set by the output currents: the pull-up of the driven side carries the tail current less the shunt current, and the pull-down of the other side half of that through the cross mirror. The bias cell gives its lowest current at ss_cold. Five changes were run.

================================== ======== ======== ======== ======== ======== ========
Change                             Settling Settling Gain     Gain at  Margin   Margin
                                   ss_cold  ss_hot   ss_hot   1.1 V,   tt       ff_cold
                                   (ns)     (ns)     (dB)     ss_hot   (deg)    (deg)
                                                              (dB)
================================== ======== ======== ======== ======== ======== ========
Before                             24.93    15.61    50.79    41.43    67.91    68.86
Clamp diodes M26, M27 at 8/1 um    25.13    -        50.51    41.07    68.46    -
Every branch 1.5 times             18.12    14.81    51.00    41.24    62.80    64.07
Every branch 1.2 times             21.93    16.71    51.01    41.28    65.66    66.84
1.3 times, pair kept at 48/1 um    20.33    -        50.47    40.77    66.24    -
1.25 times, M13 to M16 at 10/1 um  21.63    16.91    50.84    41.47    64.60    65.83
================================== ======== ======== ======== ======== ======== ========

"Every branch" scales the tail (10 to 12.5 times ib for 1.25), the pair and every mirror, shunt, replica and clamp device of the cell by the same factor at the same lengths, so that the node voltages and current densities stay where they were. ib and its diode M1 are unchanged, and so are the CMFB switches and capacitors. A wider clamp holds node C lower on the starved side but puts its current at rest beside the diode, and it lost gain and settling. Keeping the pair at 48/1 um raises the crossover less, but the pair's larger overdrive cost 0.66 dB of gain over the swing. Scaling alone lost 0.15 to 0.19 dB of gain over the swing at ss_hot (1.2 and 1.5 times), so at 1.25 times M13 to M16 are a third wider than scaling asks (10/1 um against 7.5/1 um), which costs some margin at the class-AB mirror nodes.

The last change is kept, with one more: at the raised current the CMFB gate sat 11.3 mV above cmref at tt and ff_cold and 13.7 mV at ss_hot in ota_ac (9.1, 9.3 and 11.3 mV before), and ``signoff sim signoff/modulator.toml mod_dc --corner ff_cold --at xin=0.5 --samples 0`` read cm_dev_mv = 41.99 mV against 38.4 mV in the last whole run. M17 and M18 are therefore 3.15/2 um instead of 3/2 um, which puts that gate 5.5, 7.1 and 6.3 mV above cmref at tt, ss_hot and ff_cold. The table gives the rows on the circuit now, each from the command above at the corner named, and before the change from the same command where it was run here, otherwise from the whole runs that README.md reports (marked w). comp and integ_coef were run with M17 and M18 at 3/2 um.

=================== ================================= ============ ============
Row                 Run                               Before       Now
=================== ================================= ============ ============
integ_settle_margin integ_step, ss_cold               24.93 ns     21.62 ns
integ_settle_margin integ_step, ss_hot                15.61 ns     16.90 ns
ota_gain            ota_ac, ss_hot                    50.79 dB     50.83 dB
ota_gain            ota_ac, tt                        51.36 dB     51.43 dB
ota_gain_mismatch   ota_ac, tt, lowest of 20 samples  51.14 dB     51.18 dB
gain_swing          ota_ac, ss_hot                    41.43 dB     41.53 dB
ota_pm              ota_loop, tt                      67.91 deg    64.61 deg
ota_pm              ota_loop, ff_cold                 68.86 deg    65.83 deg
ota_pm_mismatch     ota_loop, tt, lowest of 10        67.5 deg w   64.02 deg
cmfb_pm             ota_loop, tt                      82.52 deg    83.34 deg
cmfb_pm             ota_loop, ff_cold                 83.52 deg    84.05 deg
ota_offset          ota_ac, tt, sigma of 20 samples   2.10 mV      1.87 mV
power               mod_dc, tt, x = +0.5              0.93 mW w    1.094 mW
cm_dev              mod_dc, ff_cold, x = +0.5         38.4 mV w    34.68 mV
cm_dev_mismatch     mod_dc, tt, x = +0.5, 5 samples   47.3 mV w    50.78 mV
dc_mean             mod_dc, ff_cold, x = +0.5         0.58% w      0.61%
comp_decide         comp, ss_cold                     0.73 ns w    0.72 ns
comp_window         comp, ff_cold                     0.69 ns w    0.70 ns
comp_input_settled  comp, ff_cold                     0.65 mV w    0.70 mV
resonator_g         integ_coef, ff_cold               0.0032 w     0.0035
=================== ================================= ============ ============

cm_dev_mismatch misses on this circuit. ``signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 5 -j 1`` reads 28.16 mV nominal and 12.46, 50.78, 45.65, 36.58 and 42.38 mV in samples 1 to 5, with the output common mode averaging 8.4 to 37.5 mV above vcmo at the ends of ph2 (18.3 mV nominal). The draws follow the extracted netlist, so they are not the samples of the whole run, whose five read at most 47.3 mV. The spread over the samples (15 mV sigma) holds the worst draw near 50 mV whatever the nominal figure, M17 and M18 are therefore 3.4/2 um, which puts the CMFB gate 3.3, 2.8 and 1.2 mV below cmref at tt, ss_hot and ff_cold (ota_ac), so that the charge injection leaves the output common mode nearer vcmo. ota_ac then reads 50.81 dB of gain and 41.62 dB over the swing at ss_hot and 51.40 and 46.75 dB at tt, and ``signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 5 -j 2`` reads cm_dev_mv = 17.53 mV nominal (common mode 7.7 mV above vcmo) and 27.52, 22.14, 37.03, 22.33 and 27.69 mV in samples 1 to 5, with 1.095 mW, a weighted mean error of 0.36% and a model agreement of 0.06% in the nominal run. ``signoff run signoff/ota.toml`` ends SIGNOFF PASS with 50.71 dB at ss_hot for the ota alone. At 3.4 um integ_step reads 21.62 ns at ss_cold and ota_loop 64.62 deg and a CMFB margin of 83.44 deg at tt. integ_step at ss_hot, ota_loop at ff_cold, the offset sigma, comp, integ_coef and mod_dc at ff_cold were not run again at 3.4 um, so the table above stands for 3.15 um there.

The price is phase margin. The crossover rises with the pair's gm (integ2 in ph2, the lowest configuration, from 62.6 to 73.5 MHz at tt), while node C and the class-AB mirror nodes keep their wiring, so ota_pm keeps 9.6 deg of its 12.9 deg. The ota and its bias cell draw 245.6 uA at tt in ota_ac against 200.6 uA before. With M17 and M18 at 3/2 um, mod_dc at tt read 1.094 and 1.095 mW at x = +0.5 and -0.5 and cm_dev_mv 34.90 and 23.80 mV, ota_loop read 66.02 and 66.98 deg at ss_hot and ss_cold, and comp at ss_cold a window of 0.89 ns, and ``signoff run signoff/ota.toml`` ended SIGNOFF PASS on the circuit now, with 50.73 dB at ss_hot for the ota alone (50.9 dB before). The 0.58% of dc_mean before is the worst corner of the whole run, at ff_cold and x = -0.5, and the 0.61% now was read at x = +0.5, so the two are not the same point.

Offset sigma
~~~~~~~~~~~~

Before the settling change the offset sigma read 2.10 mV over 20 samples, the figure of the last whole sign-off run. Three changes were read with ``signoff sim signoff/modulator.toml ota_ac --corner tt --samples 20``, each with the settling and margin benches of the table above. The draws follow the extracted netlist, so each change has its own.

=========================================== ======= ======== ======== ======== ======== ==========
Change                                      Offset  Gain     Gain at  Margin   Settling CMFB gate
                                            sigma   ss_hot   1.1 V,   tt       ss_cold  off cmref
                                            (mV)    (dB)     ss_hot   (deg)    (ns)     at ss_hot
                                                             (dB)                       (mV)
=========================================== ======= ======== ======== ======== ======== ==========
Before                                      2.10    50.79    41.43    67.91    24.93    11.3
1. Every branch 1.25 times (the circuit)    1.40    50.84    41.47    64.60    21.63    13.7
2. 1, with shunts M7, M8 at 15/2 um         1.33    53.07    45.34    63.46    24.13    17.8
3. 1, pMOS mirror 1.5 times longer          1.10    52.61    41.77    56.12    22.43    34.1
=========================================== ======= ======== ======== ======== ======== ==========

In the second change M17 and M18 were narrowed to 2/2 um with the output current. The sum of the kit's mismatch terms (offset sigma, analysis above) predicts about 1.56 mV for the first change, in which every area grows 1.25 times, and 1.19 mV for the third, which lengthens the node-C diodes and the cross mirrors from 0.5 to 0.75 um and the pull-ups from 0.6 to 0.9 um, each 1.5 times wider, and so cuts their share of sigma^2 to 0.44 at the same current density. Only the third change meets 1.3 mV, and it puts 2.25 times the gate area of those devices on node C, so ota_pm falls to 56.12 deg at tt, 1.1 deg above its limit, and settling comes within 0.07 ns of integ_settle_margin. The circuit keeps the first change. With M17 and M18 at 3.15/2 um its extraction draws other samples and reads 1.87 mV, so the 20-sample figure of nearly the same circuit moves by a third between draws (1.40 and 1.87 mV) about the kit's estimate of 1.56 mV, and ota_offset stays pending. A design that meets it with its margins needs a smaller node-C capacitance per diode area, such as fingers that share their drains, before the diodes are lengthened.

Stretch gain
~~~~~~~~~~~~

ota_gain_stretch asks for 55 dB and gates nothing. Three changes were made on the circuit above (51.45 dB at tt and 50.84 dB at ss_hot), with the same benches.

====================================== ======== ======== ======== ======== ========
Change                                 Gain     Gain     Gain at  Margin   Settling
                                       tt       ss_hot   1.1 V,   tt       ss_cold
                                       (dB)     (dB)     ss_hot   (deg)    (ns)
                                                         (dB)
====================================== ======== ======== ======== ======== ========
1. Shunts M7, M8 at 15/2 um (k = 0.63) 53.06    53.07    45.34    63.46    24.13
2. Pull-ups M9, M10 at 22/1 um         54.37    53.82    45.40    56.40    21.42
3. Both                                55.98    56.03    49.29    no value 28.53
====================================== ======== ======== ======== ======== ========

A larger k lowers the output current at rest, which raises the output resistance and the gain over the swing, but it also lowers the slewing current, and settling misses integ_settle_margin. The longer pull-ups add output resistance (at 16/1 um the CMFB gate sat 200 mV below cmref at tt, because the longer device carries less current at the same W/L, so they are 22/1 um), but their gate area on node C grows from 6 to 22 um^2, which costs 8.2 deg of margin. Both together meet 55 dB at tt and ss_hot, but settling then misses integ_settle itself, and ota_loop at tt found no operating point ("Transient op failed, timestep too small"), so no margin was read. The row stays missed at 50.84 dB (ss_hot). Reaching it within the margin rows needs output resistance that adds no gate area on node C and costs no slewing current.

The cmfb ratio lost at the low end of its sweep
-----------------------------------------------

With the sizes of the raised current on the balanced layout, ota_loop read cmfb_pm -988.2 deg at tt (``signoff sim signoff/modulator.toml ota_loop --corner tt --samples 0``), while ff_cold read 85.6 deg and the same sizes on the previous layout read 83.4 deg at tt. The return ratios of the differential loops were plausible (65.9 deg at the lowest). The cmfb sweep drove cmfb through 1 F and grounded the outputs of the reference copies through 1 F, beside the tera-ohm shunts that hold the switched-capacitor nodes of the held phases. At 10 kHz that spans about seventeen decades of admittance, and the currents of the sweep lost their precision: in the integ2 configurations the driving-point ratio jumped between 22 and 3 million from one frequency to the next, and in integ1's ph2 a single point at 27 kHz fell to 0.82, which the margin reading took as the crossover. With the three capacitors at 1 mF, and the run otherwise unchanged, the ratio is smooth over the whole sweep and reads 83.6 to 86.3 deg with crossovers of 4.9 to 11.0 MHz (ngspice on a copy of the run folder). ``.option pivrel=0.1`` gave the same figures, but the smaller capacitors remove the cause, so the bench now uses 1 mF. A short of 1 mF is 16 milliohm at 10 kHz. After the change the same command reads cmfb_pm 84.31, 83.09, 83.66 and 85.62 deg at tt, ss_hot, ss_cold and ff_cold, and ota_pm 65.88, 67.57, 68.33 and 66.76 deg, the differential figures as before.

Output common mode over mismatch on the balanced layout
-------------------------------------------------------

The first whole CI run of the balanced layout at the raised current (``bash .ci/run`` on a clean clone, 2026-12-24) failed cm_dev_mismatch: 57.6 mV at tt, x = +0.5, sample 4, and 56.0 mV at x = -0.5 in the same sample, against 50 mV. Nominal runs read 31.7 and 30.1 mV, of which 27.6 and 26.8 mV were the mean, so the output common mode sat well above vcmo before mismatch was added. The CMFB gate sat 25 mV below cmref at tt (ota_ac, cmfb_v against cmref_v), where the same sizes on the previous layout had put it 3 mV below. M17 and M18 at 3.4/2 um are drawn as two fingers of 1.7 um, which fall in another bin of the kit's model than one finger of 3.4 um, so the pull-downs carry more current at the same gate voltage. With the same layout and the pull-downs narrowed, ota_ac at tt read the gate 12.4 mV below cmref at 3.2 um, 13.8 mV at 3.0 um and 6.8 mV at 2.8 um (``signoff sim signoff/modulator.toml ota_ac --corner tt --samples 0``, gain 51.08 to 51.10 dB). ``signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 5`` then read cm_dev_mv 9.7 mV nominal and 24.5, 25.6, 10.4, 27.8 and 23.0 mV in samples 1 to 5 at 2.8 um, and 11.5 mV nominal and at most 33.2 mV over the samples at 2.7 um. M17 and M18 are now 2.8/2 um. The nominal runs of that command, with their derivation and model, and the other corners were not finished before the next whole CI run was started, which reads them.
