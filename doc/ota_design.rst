Gain-enhanced current-mirror OTA
================================

Both integrators use the same ota cell. An nMOS pair (M3, M4) drives two pMOS mirror diodes (M5, M6). A shunt source (M7, M8) takes a fraction k of each branch current past the diode, so the diode carries (1-k) of it. The diode voltage (node C) drives the output pull-up (M9, M10) on its own side and, through a cross mirror (M11 to M16), the class-AB pull-down on the other side. A switched-capacitor CMFB sets the output common mode through M17 and M18, and its reference is a replica (M21, M22) at the same current density.

Sizing
------

The table gives the operating point of the schematic at tt with the bias cell's current and vcmi at 0.9 V, in the kit's hsa compatibility mode of ngspice as the sign-off runs it (a copy of the deck of ``signoff sim signoff/modulator.toml ota_ac --corner tt --schematic --samples 0`` with a device listing added). Every branch carries 1.25 times the current of the first drawn core, for settling at ss_cold (doc/failures.rst, settling margin).

======== ===================== ========= ======== ========
Device   Role                  Current   gm       Cgg
======== ===================== ========= ======== ========
M2       tail, 12.5 x ib       105.8 uA  1.39 mS  278 fF
M3, M4   pair, 60/1 um         52.9 uA   944 uS   296 fF
M5, M6   diode, 10/0.5 um      30.4 uA   270 uS   27 fF
M7, M8   shunt, 10.75/2 um     23.4 uA   127 uS   119 fF
M9, M10  pull-up, 10/0.6 um    22.1 uA   209 uS   31 fF
M11, M12 cross mirror, 5/0.5   15.1 uA   135 uS   13 fF
M13-M16  class-AB, 10/1 um     15.2 uA   234 uS   51 fF
M17, M18 cmfb, 3.4/2 um        6.8 uA    73 uS    38 fF
M26, M27 clamp diode, 5/1 um   0.9 uA    20 uS    23 fF
======== ===================== ========= ======== ========

So k = 23.4 / 52.9 = 0.44, and the shunt raises the gain by 1/(1-k) = 1.8 (5.0 dB) over a plain mirror with the same output current. The clamp diode at rest adds its 0.9 uA to the diode's current.

The limit on k
--------------

The OTA is load compensated, so its dominant pole is at the output, and the first non-dominant pole is the diode node C, at f_C = gm_d / (2 pi C_C). Shunting lowers the diode current to (1-k) I, and with the diode's size fixed gm_d falls as the square root of (1-k) (strong inversion), so f_C(k) = f_C(k0) sqrt((1-k)/(1-k0)).

The phase margin of a configuration that crosses over at f_c is

  PM = 90 deg - atan(f_c / f_C) - phi_rest

where phi_rest is the lag of the rest of the path (cross mirror, output node). The worst configuration is the ph1 hold of the first integrator, because its feedback factor is near 0.85 and its load is lighter than in ph2. A switched hold load of 0.6 pF on each output (XChp, XChn in integ1 and integ2) holds its crossover near that of ph2.

The figures come from the ota_loop deck at tt, with the node voltages of the hold configuration ratioed at 50 MHz in a copy of that deck:

- hold crossover f_c = 51.2 MHz, margin 58.3 deg (ota_loop, tt);
- node C lag 9.0 deg at 50 MHz, so f_C = 317 MHz at k0 = 0.48;
- phi_rest = 19.3 deg at 50 MHz (pair output to OTA output, without node C).

The margin row asks for 55 deg. Keeping 5 deg for mismatch and corners, atan(f_c / f_C) must stay below 90 - 60 - 19.3 = 10.7 deg, so f_C must be at least 51.2 MHz / tan(10.7 deg) = 271 MHz. Then (1-k) must be at least 0.52 (271 / 317)^2 = 0.38, which gives

  k <= 0.62 for 60 deg, and k <= 0.83 for the bare 55 deg.

The schematic design sat at k = 0.48, below the limit, because the rest of the gain comes from output resistance instead (M9, M10 at 0.6 um and M17, M18 at 2 um). Over the four corners, ota_loop reads 58.3 to 59.3 deg for the lowest configuration, and over 10 mismatch samples at tt 58.0 to 58.6 deg (the sign-off run of 2026-12-22). The rest of the path, not node C, now takes most of the phase, so a lower k would buy little margin.

On the extracted core
---------------------

The derivation above uses the schematic at k0 = 0.48. The first drawn core put about 50 fF of wiring and extra drain junction on node C, because every finger was its own device, and the hold margin fell to 53.8 deg at tt. The design therefore moved to k = 0.41 (shunt 8.6/2 um), which raises the diode current and with it f_C, and its clamp diodes were widened to 4/1 um, whose current at rest raises f_C a little more. In the whole sign-off run of 2026-12-22 on the extracted core, ota_loop reads 56.3 deg at its lowest corner (ss_cold) and 55.9 deg over 10 mismatch samples at tt, and ota_ac 50.8 dB of gain and 41.4 dB at 1.1 V of output at ss_hot. A lower k buys margin at the cost of the gain over the swing: k = 0.36 gave 56.2 deg but 40.5 dB at ss_hot.

Reading the loop gain
---------------------

ota_loop reads the differential loop gain of each configuration as a return ratio by Middlebrook's double injection. The loop is broken between the virtual grounds and the ota's gates, so that the ota's input capacitance stays on the gate side (benches/parts/loop_break.spice). One AC sweep injects a series voltage and gives tv, a second injects a shunt current and gives ti, and the post script forms T = (tv ti - 1) / (tv + ti + 2) (benches/loop.tcl). Both injections are zero at DC, so the operating point is the bench's own. tests/loop.test runs the same break and the same script on a behavioural two-pole loop (tests/cases/two_pole_loop.spice) whose margin is known in closed form: double injection reads 84.10 deg against the closed form's 84.11 deg, and the driving-point ratio reads 72.68 deg.

The bench used to read T = i(loop closed) / i(outputs grounded) - 1 with the virtual grounds driven through 1 F. That driving-point ratio keeps the feedforward through Ci and reads the margin 8 to 14 deg low, with a crossover 11 to 18% low. Every margin quoted in the sections above was read that way. The bench still prints it under its own names (dp_pm_deg and dp_pm_*), and the table gives both readings of the extracted core at tt from ``signoff sim signoff/modulator.toml ota_loop --corner tt --samples 0``.

=================== ============== ========= ============== =========
Configuration       Return ratio   Crossover Driving point  Crossover
=================== ============== ========= ============== =========
integ1 in ph2       70.96 deg      55.3 MHz  57.37 deg      45.1 MHz
integ1 in its hold  70.09 deg      56.0 MHz  56.63 deg      45.7 MHz
integ2 in ph2       67.91 deg      62.6 MHz  59.52 deg      55.7 MHz
integ2 in its hold  71.29 deg      53.4 MHz  63.68 deg      47.8 MHz
=================== ============== ========= ============== =========

The lowest configuration is now integ2 in ph2 (pm_deg = 67.91 deg), where the driving-point reading put integ1's hold lowest at 56.63 deg.

The comparator that loads integ2 is clocked by ph2db in the bench as in the loop, so in integ2's hold it has decided and its input pair sits in triode with no current. The operating point of a latch with equal inputs otherwise lands on its metastable balance, so the bench ties latn of the held copies to ground through 10 kohm. In the decided state latn sits within 1 uV of ground (0.5 uV at tt, 0.08 uV at ff_cold, 0.008 uV at ss_cold), so the resistor carries no current. With the comparator held in reset in both phases, as the bench had it before, integ2's hold read 71.29 deg at tt, and with it decided 71.40 deg at tt, 72.48 deg at ss_cold and 72.56 deg at ff_cold (``signoff sim signoff/modulator.toml ota_loop --corner CORNER --samples 0``). The other three configurations did not move.

The CMFB loop closes inside the ota cell, from the outputs through C1 and C2 to cmfb and back through M17 and M18. Every node of that loop is a node of the extracted netlist with devices on both sides, so no break can be placed in it without changing the cell, and no return ratio of it can be read. cmfb_pm therefore keeps the old driving-point ratio at cmfb (cm_pm_deg, also printed as cm_dp_pm_deg), with cmfb driven through 1 F and the virtual grounds shorted differentially but free in common mode. The same run gives 85.01, 83.00, 82.76 and 82.44 deg in the order of the table, so cm_pm_deg = 82.44 deg. In both holds this ratio starts near -175 deg at 10 kHz, because the output common mode returns to the ota's inputs through Ci while the virtual grounds float. The old bench read the phase only at the crossover and passed over it. The bench prints the starting phase of each configuration (cm_dp_start_phase_*) beside its margin.

k, hold load and clamp on the return ratio
------------------------------------------

Read as a return ratio, the lowest differential margin of the extracted core was 67.9 deg at tt, 69.1 deg at ss_hot, 70.0 deg at ss_cold and 68.9 deg at ff_cold, and 67.5 deg over 10 mismatch samples at tt (``signoff sim`` of ota_loop at each corner). On the balanced layout of doc/ota_layout.rst it reads 69.1 deg at tt, 70.5 deg at ss_hot, 71.2 deg at ss_cold and 69.8 deg at ff_cold (``signoff sim signoff/modulator.toml ota_loop --corner C --samples 0``); the mismatch samples were not run on it. The 55 deg limit therefore leaves about 12 deg, where the driving-point reading left about 1 deg. With every branch at 1.25 times its current for settling, on the layout before the balanced one, the same runs read 64.60 deg at tt, 66.02 deg at ss_hot, 66.98 deg at ss_cold and 65.83 deg at ff_cold, and 64.02 deg at the lowest of 10 mismatch samples at tt (``--samples 10``). On the balanced layout at the raised current they read 65.88 deg at tt, 67.57 deg at ss_hot, 68.33 deg at ss_cold and 66.76 deg at ff_cold, and 65.51 deg at the lowest of 10 mismatch samples at tt, about 2 deg less than the first drawn core at its lower current. The three choices that were judged on the old figure change as follows.

k stays at the ratio of the first drawn core (shunt 8.6/2 um then, 10.75/2 um at the raised current). The derivation of the limit on k above holds with the return ratio's crossover, which is 10 to 20% higher than the driving-point crossover. A larger k was tried for the 55 dB stretch gain: with the shunt at 15/2 um (k = 0.63) ota_ac reads 53.07 dB and 45.34 dB over the swing at ss_hot, so the gain over the swing rises with k, but the slewing current falls, and integ_step reads 24.13 ns at ss_cold against the 22.5 ns of integ_settle_margin (doc/failures.rst, stretch gain).

The hold loads stay. Without the second integrator's hold load its hold would read 59.6 deg at tt and 56.6 deg at ss_cold as a return ratio, which the limit allows with little to spare over mismatch. The load no longer disturbs the decision, because the comparator now decides at the end of ph2, before ph1 connects it (doc/failures.rst, R19).

The node-C clamp (R15) is not changed by the new figure. Its two active attempts failed in the clamp's own loop (too slow, or oscillating at about 170 MHz), not on the OTA's margin, and the passive attempt failed on gain. It stays listed in signoff/pending.

The sections above that derive the limit on k and choose the shunt used the first drawn core's currents without the hsa mode, 19.8 uA of 48 uA (k = 0.41). With that mode the same sizes gave 18.7 of 42 uA (k = 0.45), and the table above is in that mode.

Phase margin before the hold fix
--------------------------------

The first OTA (k = 0.55, mirror ratio 3, no hold load) gave 42 deg in ph2 and 23 deg in the hold at tt (ota_loop), which confirms the review's concern. doc/failures.rst records the steps.
