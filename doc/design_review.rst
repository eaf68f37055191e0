Design review
=============

The plan was reviewed twice before and during the first circuit work, and the landed design twice more (R19 to R30 and R36 to R40), by working concrete cases through it at the worst corner. The table keeps each finding with its state in this tree. Runs are named by the bench and corner of ``signoff sim`` or by the whole ``signoff run signoff/modulator.toml``.

==== ================================================= ======== ==================================================== ================================ ==========
Case Failing case                                      Severity Fix                                                  Covered by                       State
==== ================================================= ======== ==================================================== ================================ ==========
R1   AC benches rest on an undefined operating point   blocker  bench-only DC paths through 1 MH inductors, levels   ota_ac, ota_loop, integ_step,    fixed
                                                                printed, deck fails beyond 50 mV                     mod_dc
R2   settling does not close at ss                     blocker  600 ohm low-threshold switches, OTA at 100 uA tail,  integ_settle at ss_hot and       fixed
                                                                60 deg margin with the real switches                 ss_cold
R3   large steps starve the mirror diode               major    clamp diodes widened to 4/1 um, which stop node C    integ_step (0.5 V step)          open, see R15
                                                                near 1 V at ss_cold; no clamp of one diode drop
R4   margin checked only in ph2                        major    ota_loop runs both integrators in both phases, hold  ota_pm, ota_pm_mismatch, cmfb_pm fixed
                                                                load of 0.6 pF, k limit derived in ota_design.rst
R5   DC error budget leaves out finite gain            major    gain above 50 dB at every corner, Cg 1.25 um square  dc_mean, dc_mean_mismatch        fixed at the corners
R6   CPU budget optimistic                             major    one 288-cycle run measured at tt and ss_cold         README                           fixed
R7   settling bench measures the ph1 kick              minor    settling searched up to ph2 falling, hold_err_pct    tests/all.tcl (settle-kick,      fixed
                                                                apart                                                post-integ-step-kick)
R8   dead bias reads ready at once                     major    compare with a forced copy, dead-start fault planted bias_start, fault                fixed
                                                                                                                     bias_dead_start
R9   reversed or missing resonator passes every row    major    resp wired to integ2's outn and resn to its outp     integ_coef (resonator_g, fault   fixed
                                                                                                                     cg_straight); model_sndr (fault
                                                                                                                     cg_straight_model)
R10  settling judged against an unsettled value        major    ph2 held 100 ns in the measured cycle of integ_step  integ_step, post-integ-step      fixed
R11  OTA gain read only at zero output                 major    gain_swing_db at +-0.55 and +-1.1 V, a row of its    gain_swing; the model takes gain fixed
                                                                own, wider class-AB pull-down                        as a function of output
R12  standard-threshold switches nearly off at 0.9 V   blocker  nfet 40/0.15 and pfet 48/0.35 low-threshold gate     tgate_dc, tgate_resistance       fixed
R13  hold crosses over with 26 to 35 deg               major    as R4                                                ota_pm                           fixed
R14  OTA benches fed from an ideal 10 uA source        major    every OTA and integrator bench takes ib from the     ota_ac, ota_loop, integ_step     fixed
                                                                bias cell
R15  node-C clamp never acts                           major    not repaired after three attempts (Failures, R15)    integ_step                       open
R16  pair short of saturation margin at ss_cold        major    vcmi moved to the ladder's 0.9 V tap                 ota_ac at vcmi +- 50 mV, ss_cold fixed
R17  offset sigma above 1.3 mV                         major    pair at 48/1 um with the diode at 26 uA, offset      ota_offset (20 samples)          open, ota_offset pending at 1.304 mV
                                                                printed as in_diff_mv, a row of the project's
R18  ota_ac common-mode check cannot fail              minor    deck checks the cmfb gate voltage against cmref,     ota_ac                           fixed
                                                                low-threshold cmfb switches
R19  comparator decides on a kicked input: integ2's    blocker  comparator clocked by ph2db: it decides after every  comp from integ2                 fixed
     hold load reconnects at the ph1 edge that clocked          ph2 switch has opened and before ph1 switches        (comp_input_settled,
     it                                                         anything onto y2 (ph2b first, which left its kick in comp_decide); sine record on
                                                                the held y2)                                         transistors
R20  ota_loop reads a driving-point ratio, 11 to 13    major    Middlebrook's double injection between virtual       ota_pm, ota_pm_mismatch,         fixed, CMFB reading open
     deg below the return ratio                                 grounds and OTA gates, tested on a two-pole loop of  tests/loop.test; cmfb_pm
                                                                known margin; the CMFB loop closes inside the
                                                                extracted cell and keeps the old reading
R21  model settles with tau from ota_ac's UGF, not     major    law fitted to integ_step's waveform (slew, delay,    model_sndr, model_agree,         fixed
     from integ_step                                            swing past the final value); sdm.sv runs the step,   tests/model.test
                                                                and the runners fail when its 0.5% time is 10% off
                                                                or its residual at the end of ph2 is off by 10% of
                                                                the 0.5% band
R22  comp_decide reads the earlier of q and qb         minor    the later of the two                                 comp                             fixed
R23  a mid-supply decision level counts as a decision  minor    a level more than 10% of the supply from both rails  tests/all.tcl (decisions-        fixed
                                                                fails the run                                        midrail, decisions-band)
R24  n half takes the far track of every channel, so   major    per-row choice of the near end, stub lengths printed extraction of the core           fixed
     node C, outputs and inputs differ in wiring
R25  clamp diodes at opposite ends of the pair rows,   major    M26 mirrors M27's place, rows aligned                extraction of the core           fixed
     rows out of column
R26  metal-3 spines of the halves adjacent, cmref      major    mirror-symmetric spines with grounded shields, cmref extraction of the core           fixed
     beside cb                                                  away from node C
R27  no finger shares its diffusion                    major    shared source and drain                              extraction of the core; ota_pm   fixed
R28  class-AB, cross mirrors and CMFB pull-downs not   minor    two fingers each in ABBA order                       ota_offset                       fixed
     common-centroid
R29  review table, comments and datasheet lag the tree minor    table states from this tree, ota.sch currents at tt, reading                          fixed
                                                                datasheet on the loop's SNDR ceiling
R30  CI takes 53 to 55 min against the 30 min aimed at major    whole-modulator runs made faster without changing    README run times; CI log         open
                                                                what they measure
R36  at ss_cold the comparator resolves after ph1      major    integ2's hold load switched on hold, ph1 and ph1d,   comp_input_settled and           fixed
     connects integ2's hold load                                from a gate of its own, so it closes after ph1d and  comp_window at every corner,
                                                                opens with ph1 (on ph1d alone integ_settle read      integ_settle, tests/all.tcl
                                                                25.04 ns, on hold 24.93 ns)                          (hold-inputs, y2-switches)
R37  mod_dc's common-mode check became a mean          major    cm_dev_mv read 1 ns before every fall of ph2,        cm_dev, cm_dev_mismatch          fixed
                                                                rows at every corner and over mismatch, met at
                                                                47.3 mV with the hold load on hold; three CMFB
                                                                attempts recorded
R38  the model's settling check compares the fit       major    sdm.sv runs integ_step's step itself, compared       model_sndr and mod_dc runners    fixed
     with itself                                                with the transistors' waveform
R39  CI costs too much CPU                             blocker  one mod_dc run serves dc_mean, power and             CPU table of a sign-off run;     open
                                                                model_agree, the derivation shortened, ff_cold       README
                                                                iterations read; pinned to two cores CI took
                                                                161 min and 310 core-minutes, against 90 and 150
R40  lesser: datasheet, comp_offset's drive,           minor    ota_loop clocks the comparator by ph2db; integ2's    ota_loop, integ2_step            fixed
     integ2's tau, ota_loop's comparator clock                  own step checked against its scaled tau (the model   (records), comp_offset in the
                                                                is pessimistic); comp_offset drives the comparator   derivation
                                                                from integ2, clocked by ph2db from clockgen
R41  README and datasheet give figures of the circuit  minor    figures from a run of this circuit, each naming it;  README, datasheet                fixed
     before the ota's current was raised                        earlier records marked as such
==== ================================================= ======== ==================================================== ================================ ==========

Findings that held
------------------

The second reading of the plan raised three cases, each worked on the circuit.

The resonator is switched like the input capacitor, so its path does not invert. Wired straight, it adds g x2 to x1 and puts the noise zeros on the real axis, while every DC row still passes. sdm.spice now takes resp from integ2's outn and resn from its outp. integ_coef runs both integrators as sdm.spice wires them and reads a1 = 0.499, b1 = 0.498 and g = +0.0040 at tt (signoff sim integ_coef), and the row resonator_g holds g between 0.002 and 0.006 at every corner. A planted straight wiring (tests/faults/cg_straight.patch) must fail that row. The model takes these coefficients from integ_coef at each corner, and the straight wiring moves model_sndr below its limit (fault cg_straight_model).

A settling figure judged against the value at the end of a normal ph2 hides a slow pole. integ_step holds ph2 for 100 ns in its measured cycle and takes the final value at its end. The post script is tested on a 4 ns exponential, with and without a kick in the next ph1.

The OTA gain was read only at zero output. ota_ac now repeats the gain at differential outputs of -1.1, -0.55, +0.55 and +1.1 V and prints the lowest as gain_swing_db, which a row of the project's own holds to 40 dB at every corner. The first reading was 38.9 dB at ss_hot, where the class-AB pull-down left saturation on the low output. With that device widened the row holds at every corner (doc/failures.rst).

Input common mode
-----------------

With vcmi at 1.0 V the input pair kept only 38 mV of saturation margin at ss_cold and fell out of saturation at 1.05 V. vcmi now comes from the ladder's 0.9 V tap. At ss_cold, ota_ac with its input common mode moved by -50, 0 and +50 mV (copies of the deck with a source added in the hold path and a device listing) reads the following margins and gains.

============ =========== =========== =======
vcmi         Tail margin Pair margin Gain
============ =========== =========== =======
0.85 V       30 mV       170 mV      52.3 dB
0.90 V       70 mV       124 mV      52.0 dB
0.95 V       110 mV      81 mV       51.6 dB
============ =========== =========== =======

Third round
-----------

The landed design was read again with its benches, its model and its layout script, and R19 to R30 are the result. The loop on transistors did not match the loop that the model and the benches described. The comparator decided while the second integrator's hold load reconnected (R19), and the phase margin was read from a driving-point ratio (R20), so both were repaired before any layout work. R24 to R28 concern the drawn core, which layout/ota.tcl now draws as twin rows with shared diffusion, each row giving the near tracks of its channel to one half and its twin to the other, with the spines in columns of vss, p net, vss, n net, vss (doc/ota_layout.rst). ``make caps`` reads the extracted netlist of the last ``signoff run signoff/ota.toml`` and fails when node C, the outputs or the inputs differ by more than 2% between the halves; on this layout they differ by 0.31, 0.83 and 0.35%. R30, the run time of CI, is still open. With KLU in mod_dc, integ_coef and integ_step a whole CI run on a clean clone took 47.6 min and 277.8 core-minutes on 8 cores (2026-12-24), against 30 min and 150 core-minutes, and a run at ff_cold still takes about 2.2 times one at tt (README, Run time).

The review also bounds the stretch SNDR row. The ideal difference equations of this second-order single-bit loop at an oversampling ratio of 40, with every scaling tried (a1 of 0.25 or 0.5, a2 of 0.5 or 1, b2 from a2 to 2 a2, g from 0 to 0.004), give at most 63.3 dB at -6 dBFS, and 63.2 dB with this design's coefficients. The 66 dB stretch row is therefore out of reach for this loop whatever the circuit, and it is printed as unmet.
