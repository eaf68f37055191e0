Model parameter derivation
==========================

The real-number model (model/sdm.sv) takes its parameters from block benches simulated at the corner of its run. ``params::derive`` in benches/model_params.tcl writes each block deck with the sign-off's header and netlist, runs it in ngspice and reads the figures listed below. The capacitor networks are read from spice/integ1.spice and spice/integ2.spice, and vref and temp_k come from the corner. model_sndr and mod_dc derive the parameters again in each of their runs, once for every corner, input and mismatch sample, so the time of one derivation is paid in each of those runs.

Block benches
-------------

===========  ==============================================  ================  ====================
Bench        Parameters                                      Analyses          Step limit, length
===========  ==============================================  ================  ====================
integ_coef   a1, b1, g, a2, b2                               transient         0.2 ns, 2.17 us
ota_ac       gain_m110_db to gain_p110_db, ugf_hz            op, ac
ota_noise    ota_noise_vrthz, ota_noise_inband_vrthz, and    op, ac, noise
             the input capacitance in beta1 and beta2
integ_step   slew_vps, tau1_s, settle_ns, model_settle_ns,   transient         0.1 ns, 1.78 us
             and tau2_s through beta1 / beta2
clock        tphase_s (ph2_ns)                               transient         10 ps, 395 ns
comp_offset  voffset (offset_v negated)                      transient         0.1 ns, 1 us
===========  ==============================================  ================  ====================

Each deck ends its control block with ``rusage all``, so the log of every run (blocks/BENCH/BENCH.log in the run folder of model_sndr or mod_dc) gives ngspice's time points, Newton iterations, analysis time and total time.

Steps and lengths
-----------------

The steps were chosen from ngspice's statistics and from the figures that each deck gives at other step limits. The figures in this section come from the block deck that ``signoff sim signoff/modulator.toml model_sndr --corner CORNER --samples 0`` writes, with only the fourth argument of its tran line changed, run alone as ``ngspice -b BENCH.sp`` in its block folder.

clock keeps its 10 ps limit. At 20 ps the run stops with "timestep too small" at a clk edge, and at 25, 40, 50 and 100 ps ph2_ns at tt reads 1.8, 0.4, 1.6 and 34 ps below its value at 10 ps. A 5 ps limit reproduces the 10 ps value to 0.1 ps at tt and 0.3 ps at ff_cold. The deck now saves the 13 vectors that it reads in place of every node, and it stops at 395 ns, 13 ns after the last edge that it reads. That edge is ph2 falling at the end of cycle 5, at 381.6 ns at ss_cold and ss_hot in ``signoff sim signoff/modulator.toml clock comp_offset --corner ss_cold,ss_hot,ff_cold --samples 0``. The figures that the deck prints are unchanged at tt and ff_cold, with 6% fewer time points.

comp_offset limits its step to 0.1 ns. The limit was chosen on the deck's former drive, an ideal staircase of 81 levels through 2 kohm and 0.3 pF with a clock like ph1, where coarser limits gave wrong decisions far from the threshold:

* 27 changes of decision at 0.2 ns at ff_cold, with offset_v at 1.5 mV
* 23 changes of decision at 0.5 ns at tt
* a -1 at the highest input at 1 ns at tt, which stopped the deck

At 0.1 ns that deck gave one change of decision at each of tt, ss_hot, ss_cold and ff_cold (the same run as above), and three mismatch samples at tt (``signoff sim signoff/modulator.toml comp_offset --corner tt --samples 3``) read the same offsets as at 50 ps (-9.25, 6.25 and -2.75 mV). The present deck drives the comparator from integ2, with ph2db from clockgen, for 16 cycles (doc/failures.rst, offset bench driven from the second integrator). It keeps the 0.1 ns limit and was not run at other limits.

integ_step keeps its 0.1 ns limit. The integ_settle row holds settle_ns to 25 ns at ss_cold, where a 0.15 ns limit would fail it:

=========  ========  =======  ========  ========  =======  ========  ========
Limit      tt                           ff_cold                      ss_cold
---------  ---------------------------  ---------------------------  --------
(ns)       slew      tau1     settle    slew      tau1     settle    settle
           (V/us)    (ns)     (ns)      (V/us)    (ns)     (ns)      (ns)
=========  ========  =======  ========  ========  =======  ========  ========
0.05       95.14     2.7769   15.40     111.25    2.3916   13.24     24.94
0.1        95.34     2.7732   15.38     111.50    2.3954   13.24     24.93
0.15       95.40     2.7701   15.37     111.15    2.3910   13.25     25.02
0.2        95.13     2.7825   15.42
1          95.12     2.8625   15.81
=========  ========  =======  ========  ========  =======  ========  ========

integ_coef keeps its 0.2 ns limit. At 0.3 and 1 ns, a1 and b2 at tt move further from the 0.2 ns values than the finer limits do. These runs were made with the deck's former length of 49 cycles (see Run lengths below):

=========  ==========  ========  ========  =========  ========  ========
Corner     Limit (ns)  a1        b1        g          a2        b2
=========  ==========  ========  ========  =========  ========  ========
tt         0.1         0.49755   0.49714   0.0039306  0.49703   0.49480
tt         0.15        0.49703   0.49716   0.0039038  0.49626   0.49499
tt         0.2         0.49859   0.49717   0.0038738  0.49762   0.49423
tt         0.3         0.49661   0.49715   0.0039176  0.49628   0.49527
tt         1           0.49657   0.49695   0.0039328  0.49690   0.49528
ff_cold    0.1         0.50128   0.49705   0.0034684  0.49779   0.49287
ff_cold    0.15        0.49813   0.49697   0.0034664  0.49746   0.49437
ff_cold    0.2         0.49674   0.49712   0.0031896  0.49636   0.49514
=========  ==========  ========  ========  =========  ========  ========

Note that at ff_cold the coefficients have not converged at 0.2 ns. g reads 0.00319 there and 0.00347 at both finer limits, so the resonator_g row at ff_cold read about 8% below its value at a finer step, still inside its 0.002 to 0.006. The 33-cycle run reads 0.00343 there.

Run lengths
-----------

integ_coef runs w cycles of warm-up, the three cycles that give a1 and b1, and two blocks of 3 + n cycles. In the first block y2 is parked high and in the second low, and g comes from the drift of y1 over the last n cycles of each. a2 and b2 are fitted to every y2 step from 8 cycles before the three steps to the end of the run. The deck sets w and n (``warmup`` and ``window``) and writes them on the first line of samples.txt. ``measure::coefficients`` takes every index from that line, so a run cut short or read with another schedule fails. The run was 49 cycles long (w = 24, n = 8) and is now 33 cycles (w = 12, n = 6), 2.17 us in place of 3.17 us.

The warm-up is bounded by the levels at rest that the deck checks: the common modes of the first integrator's output and virtual ground must be within 0.05 V of vcmo and vcmi at the end of the warm-up. The outputs start about 0.8 V above vcmo, and the difference shrinks by a factor of about 0.7 a cycle (the tt deck that signoff sim writes, stopped after 24 cycles and reading the offsets at the end of each, run by ``ngspice -b``). After 10 cycles the output common mode reads 0.0495 V above vcmo at ff_cold, so 12 cycles are used. The offsets after 12 cycles, from ``signoff sim signoff/modulator.toml integ_coef --corner CORNER --samples 0`` at each corner and ``--corner tt --samples 2`` for the two mismatch samples, are:

=============  =================  =================
Run            out_cm - vcmo (V)  vg_cm - vcmi (V)
=============  =================  =================
tt             0.0211             -0.0280
ff_cold        0.0252             -0.0230
ss_hot         0.0156             -0.0268
ss_cold        0.0281             -0.0244
tt, sample 1   0.0338             -0.0304
tt, sample 2   0.0336             -0.0283
=============  =================  =================

g sets the window. With the samples of the 49-cycle run at tt read over the first 4 cycles of each window, g moves from 0.0038738 to 0.0039779, beyond its noise of 0.000057, so a window of 4 was not run. Three lengths were run with ``signoff sim signoff/modulator.toml integ_coef --corner CORNER --samples 0`` and the deck's warmup and window set as given. The noise of each coefficient is the one defined under Parameters before and after.

=====  =======  =======  =======  =========  =======  =======  ======  ======  =========
w, n   Corner   a1       b1       g          a2       b2       Time    Newton  ngspice
                                                               points  iter.   total (s)
=====  =======  =======  =======  =========  =======  =======  ======  ======  =========
24, 8  tt       0.49859  0.49717  0.0038738  0.49762  0.49423  23307   83978   126.2
12, 8  tt       0.49900  0.49717  0.0038632  0.49828  0.49446  17733   63781   77.7
12, 6  tt       0.49903  0.49715  0.0039240  0.49816  0.49459  15866   57073   78.7
10, 6  tt       0.49898  0.49715  0.0039068  0.49848  0.49460  14946   53766   56.5
noise  tt       0.0016   0.00002  0.000057   0.0014   0.00076
24, 8  ff_cold  0.49674  0.49712  0.0031896  0.49636  0.49514  25465   134373  149.3
12, 8  ff_cold  0.49638  0.49704  0.0034149  0.49755  0.49510  19359   102566  112.6
12, 6  ff_cold  0.49639  0.49704  0.0034290  0.49765  0.49509  17297   91649   107.6
10, 6  ff_cold  0.49638  0.49703  0.0034335  0.49539  0.49470  16288   85967   92.1
noise  ff_cold  0.0045   0.00015  0.00028    0.0014   0.0023
=====  =======  =======  =======  =========  =======  =======  ======  ======  =========

Every coefficient of the three shorter runs stays within its noise at both corners. The closest is g at tt with w = 12 and n = 6, 0.0000502 from the 49-cycle value. w = 10 was not kept because of its 0.5 mV margin on the output common mode at ff_cold. The deck uses w = 12 and n = 6, which take 11% fewer time points than n = 8. With the planted fault cg_straight applied, the 33-cycle run reads g = -0.0039 at tt (``signoff sim signoff/modulator.toml integ_coef --corner tt --samples 0``), so resonator_g still fails it. The CPU times in this table come from runs made beside other work on the machine (the run with n = 6 at tt took longer than the one with n = 8), so the time points and iterations are the better guide.

integ_step keeps its warm-up of 24 cycles. Its figures move with the warm-up, and vcmi, which the reference ladder brings back slowly after the start-up, is still rising when the step comes. vcmi_level, which the deck prints just before the step, reads 0.8724 V after 12 cycles, 0.9064 V after 20 and 0.9134 V after 24 at tt, so it still rises by about 1.8 mV a cycle between 20 and 24 cycles. Both shorter warm-ups move slew and settle_ns beyond their noise at tt (``signoff sim signoff/modulator.toml integ_step --corner tt --samples 0``, with the deck's 24 cycles of warm-up and the edge counts of its measures changed to match), so they were not run at ff_cold or ss_cold. slew and tau1 are the values that ``params::fit_settling`` reads from each run's step.txt and edges.txt.

========  ======  ======  ======  ======  ======  =========
Warm-up   slew    tau1    settle  Time    Newton  ngspice
(cycles)  (V/us)  (ns)    (ns)    points  iter.   total (s)
========  ======  ======  ======  ======  ======  =========
24        95.34   1.3788  15.38   20846   67474   90.9
20        96.06   1.4682  15.48   17886   57437   56.6
12        99.54   1.5064  15.48   11957   38149   40.9
========  ======  ======  ======  ======  ======  =========

Note that vcmi has not reached its level at rest after 24 cycles either, so integ_step's figures include part of that recovery.

Run time
--------

The CPU time of one deck moves by up to 40% between runs on the shared machine, while the time points and iterations repeat to the count, so both are given. The figures below come from the block logs of ``/usr/bin/time taskset -c 4 signoff sim signoff/modulator.toml model_sndr --corner CORNER --samples 0`` before and after the change of length. At tt the two runs followed each other on one core. At ff_cold they ran side by side, the run before on core 5 (``taskset -c 5``), and integ_step took 108.8 s in one and 91.9 s in the other with the same time points and iterations.

=============  ========  ========  ========  ========  =========  =========  =========  =========
tt             Time points         Newton iterations   Analysis time (s)     ngspice total (s)
-------------  ------------------  ------------------  --------------------  --------------------
Bench          before    after     before    after     before     after      before     after
=============  ========  ========  ========  ========  =========  =========  =========  =========
integ_coef     23307     15866     83978     57073     105.7      70.6       106.6      71.5
ota_ac                             4374      4374      1.0        0.7        1.6        1.1
ota_noise                          1964      1964      0.5        0.3        1.0        0.7
integ_step     20846     20846     67474     67474     64.6       65.8       65.6       66.8
clock          39604     39604     87084     87084     20.7       23.3       21.1       23.8
comp_offset    52848     52848     135766    135766    18.2       18.8       18.6       19.2
all six                                                210.7      179.5      214.5      183.1
=============  ========  ========  ========  ========  =========  =========  =========  =========

=============  ========  ========  ========  ========  =========  =========  =========  =========
ff_cold        Time points         Newton iterations   Analysis time (s)     ngspice total (s)
-------------  ------------------  ------------------  --------------------  --------------------
Bench          before    after     before    after     before     after      before     after
=============  ========  ========  ========  ========  =========  =========  =========  =========
integ_coef     25465     17297     134373    91649     181.8      124.2      182.7      125.7
ota_ac                             3662      3662      0.6        0.6        1.0        1.0
ota_noise                          848       848       0.1        0.2        0.6        0.7
integ_step     21837     21837     92170     92170     108.8      91.9       109.7      93.3
clock          39642     39642     91441     91441     23.5       25.1       24.2       25.7
comp_offset    53082     53082     138020    138020    18.1       20.7       18.4       21.1
all six                                                332.9      262.7      336.6      267.4
=============  ========  ========  ========  ========  =========  =========  =========  =========

integ_coef takes 32% fewer time points and Newton iterations at both corners. /usr/bin/time gives the process time of the whole model_sndr run: 216.6 s before and 185.5 s after at tt, and 317.0 s and 270.0 s at ff_cold. At tt the process time exceeds the sum of the six ngspice totals by 2.1 s before and 2.4 s after, which is the Tcl part of the derivation and the model's own run. ngspice's times are elapsed times and include any wait for the core, so at ff_cold the run before reads 336.6 s of ngspice totals against 317.0 s of process time.

Parameters before and after
---------------------------

The table gives every parameter of ``params::names``, with settle_ns and model_settle_ns, from the same model_sndr runs before and after the change of length. The noise of a parameter from a transient deck is the largest change from its value before among the runs of the same deck at finer step limits: 0.1 and 0.15 ns for integ_coef (its 49-cycle run), 5 ps for clock, and 0.05 ns for integ_step. integ_step's noise comes from ``signoff sim signoff/modulator.toml integ_step --corner CORNER --samples 0`` with the fourth argument of its tran line at 0.05 ns, read by ``params::fit_settling`` and, for model_settle_ns, by ``params::check_settling``. The noise of voffset is one level of the former staircase, 0.5 mV, because offset_v was the midpoint of the last level read as -1 and the first read as +1. The present deck accepts at most 0.5 mV between the highest level read as -1 and the lowest read as +1, and reads 0.01 to 0.37 mV (doc/failures.rst). Parameters from the corner, the netlist and the op, ac and noise analyses have no time step, so their noise is given as none.

======================  ==========  ==========  ==========  ==========  ===========  ===========
Parameter               tt          tt          ff_cold     ff_cold     Noise at tt  Noise at
                        before      after       before      after                    ff_cold
======================  ==========  ==========  ==========  ==========  ===========  ===========
vref                    0.8         0.8         0.8         0.8         none         none
a1                      0.49859     0.49903     0.49674     0.49639     0.0016       0.0045
b1                      0.49717     0.49715     0.49712     0.49704     0.00002      0.00015
g                       0.0038738   0.0039240   0.0031896   0.0034290   0.000057     0.00028
a2                      0.49762     0.49816     0.49636     0.49765     0.0014       0.0014
b2                      0.49423     0.49459     0.49514     0.49509     0.00076      0.0023
gain_m110_db            46.345      46.345      47.813      47.813      none         none
gain_m055_db            50.785      50.785      50.86       50.86       none         none
gain_db                 51.363      51.363      51.271      51.271      none         none
gain_p055_db            50.785      50.785      50.859      50.859      none         none
gain_p110_db            46.341      46.341      47.81       47.81       none         none
csum1                   1.0088e-12  1.0088e-12  1.0088e-12  1.0088e-12  none         none
ci1                     1.0047e-12  1.0047e-12  1.0047e-12  1.0047e-12  none         none
csum2                   5.0341e-13  5.0341e-13  5.0341e-13  5.0341e-13  none         none
ci2                     5.0341e-13  5.0341e-13  5.0341e-13  5.0341e-13  none         none
beta1                   0.42336     0.42336     0.42226     0.42226     none         none
beta2                   0.36838     0.36838     0.36673     0.36673     none         none
ugf_hz                  1.2336e+08  1.2336e+08  1.4082e+08  1.4082e+08  none         none
slew_vps                9.5341e+07  9.5341e+07  1.115e+08   1.115e+08   2.0e+05      2.5e+05
tau1_s                  1.3788e-09  1.3788e-09  1.1544e-09  1.1544e-09  7.3e-11      7.4e-11
tau2_s                  1.5846e-09  1.5846e-09  1.3292e-09  1.3292e-09  8.4e-11      8.5e-11
delay_s                 6.2341e-09  6.2341e-09  5.1578e-09  5.1578e-09  2.0e-10      3.2e-10
overshoot               0.56478     0.56478     0.62897     0.62897     0.015        0.014
tphase_s                2.9885e-08  2.9885e-08  3.0151e-08  3.0151e-08  under 1e-13  3e-13
temp_k                  300.15      300.15      233.15      233.15      none         none
cnoise1_f               2.0176e-12  2.0176e-12  2.0176e-12  2.0176e-12  none         none
cnoise2_f               1.0068e-12  1.0068e-12  1.0068e-12  1.0068e-12  none         none
ota_noise_vrthz         1.2884e-08  1.2884e-08  1.0573e-08  1.0573e-08  none         none
ota_noise_inband_vrthz  5.2908e-08  5.2908e-08  5.3028e-08  5.3028e-08  none         none
voffset                 -0.00025    -0.00025    0.00025     0.00025     0.0005       0.0005
settle_ns               15.38       15.38       13.24       13.24       0.02         under 0.01
model_settle_ns         15.38       15.38       13.24       13.24       0.03         under 0.01
======================  ==========  ==========  ==========  ==========  ===========  ===========

Only a1, b1, g, a2 and b2 change, each within its noise, and every other parameter is unchanged to all the digits that the derivation prints. Note that the fitted tail of integ_step (tau1_s, tau2_s, delay_s and overshoot) moves by 2 to 7% between the 0.1 and 0.05 ns limits, while slew_vps and settle_ns move by 0.2% or less.

The SNDR of model_sndr moves from 63.40 to 62.77 dB at tt and from 63.25 to 64.24 dB at ff_cold. ``model::run`` with the settings of model_sndr and the parameters of each run, with only its noise seed changed from 17 to each of 1 to 12, reads:

=========  ======================  ======================
Corner     Before (dB)             After (dB)
=========  ======================  ======================
tt         61.92 to 63.96          62.68 to 64.28
ff_cold    61.47 to 64.09          62.25 to 64.37
=========  ======================  ======================

Each change of the SNDR is inside its spread over noise seeds.

Shortfall
---------

The derivation is meant to take at most 30 s of CPU at tt. It took about 185 s in the model_sndr run above, 31 s less than before the change of length. Since comp_offset drives the comparator from integ2, ``signoff sim signoff/modulator.toml model_sndr --corner tt --samples 0`` takes 211 s of process time on the present circuit, pinned to one core, of which comp_offset's ngspice run is 34.6 s. 30 s stays out of reach for three reasons, each given with the tt figures of the run after:

* integ_step takes 66.8 s alone. Its warm-up holds most of its time points (a warm-up of 12 cycles takes 8889 fewer), and a warm-up of 20 cycles already moves slew_vps and settle_ns beyond their noise, because vcmi is still recovering (Run lengths).
* clock, comp_offset, ota_ac and ota_noise take another 45 s together, and 59 s with comp_offset driven from integ2, so the derivation would exceed 30 s even without integ_coef and integ_step.
* integ_coef takes 71.5 s for its 33 cycles. The start-up of the common mode sets its 12 cycles of warm-up, and the noise of g sets its window of 6.

Reaching 30 s would need a smaller circuit in integ_coef and integ_step or a start that puts the reference ladder and the integrators at their levels at rest, and either changes what the two benches measure. Initial conditions at the references' midpoint on the four integrator outputs of integ_step (``.ic``, in the deck that signoff sim writes, run by ``ngspice -b`` at tt) moved vcmi at the end of the first cycle from 0.93 to 1.03 V, further from its level at rest, so they were not pursued. Device bypass (``.option bypass=1``) took 6 to 13% off the two benches at tt but moved g from 0.00404 to 0.00388 and settle_ns from 15.48 to 15.28 ns (``signoff sim`` of both benches at tt with and without it), beyond their noise, so it was not kept.

Settling of the second integrator
---------------------------------

The derivation has no step of integ2, so the model gives integ2 the first integrator's slew, delay and overshoot and its tau scaled by beta1 / beta2, as 1 / (2 pi ugf beta) would scale it. benches/integ2_step.spice checks that scaling once, outside CI. It is integ_step's deck with integ2 as the integrator under test, driven from the same sources in place of y1 and loaded by the comparator on ph2db, and its post (integ_step_post.tcl with the argument fit) fits the same settling law (``signoff sim records/records.toml integ2_step --samples 0``, which also runs in ``make records``). integ1's Cg meets y2 only in ph1d, so it is not part of that load in ph2.

=================  ==========  ==========  ==========  ==========  ==========
tt                 slew        tau         delay       overshoot   0.5% time
                   (V/us)      (ns)        (ns)                    (ns)
=================  ==========  ==========  ==========  ==========  ==========
integ1, own step   95.4        1.390       6.21        0.562       15.38
integ2, own step   125.9       1.039       4.46        1.274       12.89
integ2 in model    95.4        1.597       6.21        0.562
=================  ==========  ==========  ==========  ==========  ==========

All three rows come from one run of ``signoff sim records/records.toml records ota_bode integ_step integ2_step -j 4 --samples 0`` (the benches of ``make records``) on the circuit in this tree. The integ1 row is the derivation of its records bench (its integ_step waveform, read again by integ_step_post.tcl with the argument fit), and both steps are 0.5 V. integ2 slews 32% faster and settles 2.5 ns sooner than integ1, because its capacitors are half the size and load the OTA less in ph2, which the scaling by beta alone leaves out. The model's integ2 therefore settles later than its own step, so its settling error in the model is pessimistic. The derivation keeps the scaling, because a step of integ2 in every derivation would add its 51 s of analysis time at tt (21248 time points in its first run) to each of the 16 derivations of a whole sign-off run.

Solver of the whole-modulator run
---------------------------------

mod_dc runs the whole modulator on transistors (2,243 equations) for 288 cycles in each of its 22 runs, and that run, not the derivation, holds most of CI's time. The figures in this section come from runs on cores 4 and 5 of the shared machine while other work ran on the rest. The runs before the change are the transistor part of ``taskset -c 4 signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 0 --out build/speed_base_tt_p`` and its ff_cold twin on core 5 (build/speed_base_ff_cold_p). Every other run is ``taskset -c N ngspice -b mod_dc.sp`` on the deck that this run wrote, in a folder of its own under build/screen, with signoff's start-up file (SPICE_USERINIT_DIR of the run), x set in a copy of the header and one option line added after the deck's ``.option bypass=1``. The 48-cycle copies stop the tran line at 6.05 us and read their loops over 48 cycles.

ngspice repeats a run to the last iteration, but its CPU time on this machine does not. The same 48-cycle deck at ff_cold took 111.1 s and 133.1 s, and a copy with ``itl4=20`` that did exactly the same work took 127.1 s, so a single CPU figure carries about 20% of noise. Time points, iterations and the split of each run into load, factor and solve are the better guide.

Where the time goes
~~~~~~~~~~~~~~~~~~~

=========================  ==========  ==========
288 cycles, x = +0.5       tt          ff_cold
=========================  ==========  ==========
Time points                74,106      98,013
Rejected                   15,870      22,173
Newton iterations          309,153     815,986
Iterations a point         4.17        8.33
Analysis time              434 s       896 s
Load                       289 s       590 s
Factor                     76 s        184 s
Solve                      30 s        72 s
=========================  ==========  ==========

The accepted time points of the measured cycles, read from the time column of common_mode.txt (which holds every accepted point), fall as follows, counted per cycle over the 256 measured cycles. clk rises from 0 to 1 ns of the cycle and falls from 31.25 to 32.25 ns.

=======================  =====  =======
Part of the cycle (ns)   tt     ff_cold
=======================  =====  =======
0 to 5, rise of clk      67.2   97.0
5 to 30                  25.5   25.2
30 to 37.5, fall of clk  73.6   105.4
37.5 to 62.5             25.4   25.4
Whole cycle              191.7  253.0
=======================  =====  =======

Between the edges the step sits at the 1 ns limit of the tran line (2.5 points in every 2.5 ns), which holds 26% of the accepted points at tt and 20% at ff_cold. The edges hold the rest, and all of ff_cold's 61 extra points a cycle fall in them. A 48-cycle run with ``.option itl4=200`` counts the time points at which Newton gives up. It took 71,719 more iterations than the deck at ff_cold (215,323 against 143,604) and 119 more at tt, so about 717 points of 48 cycles at ff_cold, and about one at tt, spend their full 100 iterations and are then retried with an eighth of the step. Scaled to 288 cycles that is about 430,000 of ff_cold's 816,000 iterations, at the clock edges in clockgen's nMOS at L = 0.15 um (doc/failures.rst). Each of those iterations loads in less time than an average one (0.39 against 0.49 ms in these 48-cycle runs), so together with their factor and solve they cost about 40% of ff_cold's time rather than half of it.

Candidates
~~~~~~~~~~

==========================  =======  =======  ==========  =======  =====  ======  =====
48 cycles, x = +0.5         Corner   Points   Iterations  CPU (s)  Load   Factor  Solve
==========================  =======  =======  ==========  =======  =====  ======  =====
deck as it is               tt       15,134   58,437      62.5     39.1   11.4    4.5
deck as it is, again        tt       15,134   58,437      61.6     39.1   11.5    4.5
``klu``                     tt       15,142   58,444      72.4     48.4   10.0    2.7
``klu``, again              tt       15,142   58,444      47.2     30.7   7.3     2.1
``bypass=0``                tt       15,156   58,538      80.8     55.6   12.2    4.8
``klu bypass=0``            tt       15,132   58,354      56.2     40.2   7.4     2.1
``klu bypass=0``, again     tt       15,132   58,354      62.1     43.9   7.9     2.3
deck as it is               ff_cold  19,088   143,604     111.1    69.9   25.0    9.7
deck as it is, again        ff_cold  19,088   143,604     133.1    84.6   28.1    11.0
``klu``                     ff_cold  19,066   143,327     100.4    67.4   17.7    5.1
``klu``, again              ff_cold  19,066   143,327     103.6    70.7   18.4    5.2
``klu bypass=0``            ff_cold  19,085   143,558     156.2    117.3  20.3    5.7
``itl4=20``                 ff_cold  19,088   143,604     127.1    80.3   27.6    10.8
==========================  =======  =======  ==========  =======  =====  ======  =====

CPU is the user and system time of the ngspice process (GNU time), and load, factor and solve are ngspice's own times in seconds. The runs above ran one after another on one core, so their CPU carries the machine's noise. Three pairs were therefore run side by side, the deck as it is on one of cores 4 and 5 and KLU on the other at the same time, with the cores swapped between the two tt pairs:

=======  ===================  ===========  ========  ======  ======
Pair     Corner, 48 cycles    Deck as it   KLU       Load    Load
                              is (CPU)     (CPU)     before  KLU
=======  ===================  ===========  ========  ======  ======
A        tt                   55.8 s       45.5 s    34.7    30.5
B        tt                   60.7 s       42.5 s    37.9    28.0
C        ff_cold              128.1 s      102.0 s   81.4    69.7
D        ss_cold              56.9 s       43.9 s    35.4    28.7
E        ss_hot               54.2 s       42.2 s    33.5    27.5
=======  ===================  ===========  ========  ======  ======

Pairs D and E use the header that ``signoff sim signoff/modulator.toml tgate_dc --corner ss_cold,ss_hot --samples 0 --out build/speed_hdr`` writes for each corner, with the line ``.param xin=0.5`` added. KLU leaves the time points and iterations as they are (within 0.6% at ss_hot), takes 36 to 57% off factor and solve in the pairs and in the 288-cycle runs below, and in every pair it also loads the same iterations 12 to 26% faster, so the run is 18 to 30% shorter at tt, 20% at ff_cold and 22 to 23% at ss_cold and ss_hot. ss_cold, also at -40 C, takes 3.97 iterations a point, so the failing points belong to ff_cold alone. Device bypass still pays with KLU. Turning it off raises the load against the factor time of the same run by about 20% at tt and 50% at ff_cold (33% at tt with the default solver). ``itl4`` below 100 does nothing, because ngspice raises every Newton limit below 100 to 100, so the failing points cannot be made to give up sooner from the deck. The deck now sets ``.option klu`` beside its bypass.

Before and after
~~~~~~~~~~~~~~~~

================  ====  =======  ========  =========  ========  ==========  =======  =============
288 cycles        x     Points   Rejected  Iter. a    CPU       Mean        cm_dev   Supply
                                           point                            (mV)     current (uA)
================  ====  =======  ========  =========  ========  ==========  =======  =============
tt, before        +0.5  74,106   15,870    4.17       436 s     +0.496124   33.17    512.64
tt, KLU           +0.5  74,324   15,960    4.17       217 s     +0.496609   34.08    512.66
tt, before        -0.5  74,316   16,007    4.18       309 s     -0.496366   21.49    512.82
tt, KLU           -0.5  74,145   15,822    4.18       204 s     -0.496487   21.93    512.87
ff_cold, before   +0.5  98,013   22,173    8.33       897 s     +0.493823   38.71    538.25
ff_cold, KLU      +0.5  97,863   22,006    8.33       554 s     +0.493823   37.11    538.27
ff_cold, before   -0.5  97,843   22,099    8.29       688 s     -0.494186   25.48    538.59
ff_cold, KLU      -0.5  97,568   22,002    8.30       590 s     -0.494065   25.36    538.53
================  ====  =======  ========  =========  ========  ==========  =======  =============

CPU is the user and system time of the ngspice process (GNU time), and for the two runs before at +0.5, which signoff started, ngspice's total time. In every run with both, the two agree within 0.3%. Mean, cm_dev_mv and the supply current (idd_ua) are read by ``measure::modulator_figures`` from the run's own files, as mod_dc.tcl reads them. The runs before at +0.5 ran side by side with each other and read longer than the runs before at -0.5, which did the same work (436 against 309 s at tt). ff_cold at -0.5 before and after overlapped for most of their length and give the one fair pair, 590 s against 688 s (14% less).

The weighted means move by 0.0485% of full scale at tt, x = +0.5, by 0.012% at the other two tt and ff_cold points, and not at all at ff_cold, x = +0.5, so every move is within the 0.05% that a change of options may cost. Any change of the arithmetic moves the bit pattern and the figures read from it, so the scatter was read from four runs of tt, x = +0.5 that differ only in arithmetic: the deck as it was, KLU, ``bypass=0`` and KLU with ``bypass=0``. Their means span +0.496003 to +0.496609 (0.061% of full scale), cm_dev_mv 33.17 to 34.69 mV and the supply current 512.56 to 512.66 uA. Three such runs (before, KLU and ``bypass=0``) span -0.496124 to -0.496487 (0.036%), 21.25 to 21.93 mV and 512.78 to 512.87 uA at tt, x = -0.5, read the same mean, +0.493823, with cm_dev_mv 34.99 to 38.71 mV and 538.21 to 538.27 uA at ff_cold, x = +0.5, and span -0.493580 to -0.494186 (0.061%), 23.47 to 25.48 mV and 538.53 to 538.65 uA at ff_cold, x = -0.5. The scatter of cm_dev_mv is thus up to 3.7 mV and that of the supply current about 0.12 uA (0.02%), and KLU's changes of cm_dev_mv (at most 1.6 mV, at ff_cold, x = +0.5) and of the supply current (at most 0.05 uA) lie within it. Note that the 0.05% allowed for the mean is smaller than its own scatter at tt, x = +0.5 and at ff_cold, x = -0.5 (``bypass=0`` alone moves it by 0.061% there), so an option that changes only the arithmetic can miss it by chance.

ff_cold takes 2.61 to 2.64 times the iterations of tt before and after, because KLU changes no iteration. Its CPU ratio to tt was 2.06 before at x = +0.5 (897 against 436 s, side by side). In the 48-cycle pairs, run a few minutes apart, it is 2.20 before (128.1 s against the mean of 55.8 and 60.7 s) and 2.32 with KLU (102.0 against 44.0 s), so KLU gains less at ff_cold than at tt. The 288-cycle ratios after (2.55 at +0.5 and 2.89 at -0.5) come from runs that did not run beside their tt partner, and they are not a guide. The whole command bench with the committed decks, ``taskset -c 4 signoff sim signoff/modulator.toml mod_dc --corner tt --at xin=0.5 --samples 0 --out build/speed_klu_tt_p`` started at the same moment as ``taskset -c 5 signoff sim signoff/modulator.toml mod_dc --corner ff_cold --at xin=-0.5 --samples 0 --out build/speed_klu_ff_cold_m``, took 218.8 s and 480.9 s of ngspice for the transistor part, 2.20 times, so the ratio stays about 2.1 to 2.3 with KLU.

These two runs reproduce the figures of the ngspice runs with KLU in the table exactly (mean +0.49661 and -0.49406, cm_dev_mv 34.077 and 25.357 mV), so the deck behaves the same when signoff writes and runs it. The whole command (transistors, derivation and model) took 379.8 s of process time at tt and 691.5 s at ff_cold, against 700.9 s and 1202.1 s for the runs before at x = +0.5. The runs before ran while the machine was busier, as the unchanged clock deck of their derivation shows (25.4 against 20.4 s at tt and 23.5 against 20.9 s at ff_cold), so these totals overstate the saving.

Derivation
~~~~~~~~~~

The same option in the derivation's block decks was run on the decks that the tt run before wrote (blocks/BENCH/BENCH.sp), each as ``taskset -c N ngspice -b`` with ``.option klu`` added before its control block, the four transient benches in turn on core 4 and, two minutes later, the same four decks without the option on core 5. ota_noise must keep the default solver, because KLU breaks .noise.

=============  ==========  ==========  ========  ========
tt             Iterations              CPU
-------------  ----------------------  ------------------
Bench          default     KLU         default   KLU
=============  ==========  ==========  ========  ========
integ_coef     57,487      57,258      74.4 s    54.0 s
integ_step     67,763      67,788      70.7 s    53.0 s
clock          87,053      87,054      21.6 s    25.8 s
comp_offset    37,366      52,928      30.8 s    42.4 s
=============  ==========  ==========  ========  ========

KLU pays in the two large decks, where integ_coef and integ_step take about a quarter less, with their load 26% and 21% lower as well as their factor and solve. The clock deck (698 equations) and comp_offset (1,820 equations, with 42% more iterations under KLU) are slower with it, so only integ_coef and integ_step set ``.option klu``. The parameters, derived by ``params::derive`` from the logs of each set of runs, move by: a1 +0.00027, b1 +0.0000035, g +0.000013, a2 +0.00011, b2 -0.000015, slew_vps +8,500 V/s, tau1_s -2.1 ps, tau2_s -2.4 ps, delay_s +6.5 ps, overshoot +0.00045, and nothing for settle_ns, model_settle_ns and the parameters without a time step. Each of these is within its noise at tt (Parameters before and after). voffset moved by 4.5 uV in the KLU run of comp_offset, which is not kept. The two decks together take about 38 s less of the derivation's 200 s at tt.

The derivations of the two signoff runs above repeat these parameters at tt to every printed digit. At ff_cold they move from those of the run before by a1 -0.00026, b1 -0.000019, g +0.000062, a2 +0.00013, b2 +0.0000009, slew_vps -4,100 V/s, delay_s +1.4 ps, overshoot -0.00019 and tau1_s +0.14 ps, each within its noise at ff_cold, with voffset, settle_ns and model_settle_ns unchanged. integ_coef took 71.9 against 121.8 s and integ_step 68.5 against 102.9 s at ff_cold, while the unchanged clock deck took 11% less. The sign-off rows of the two decks, ``taskset -c 4 signoff sim signoff/modulator.toml integ_coef integ_step --corner tt --samples 0 --out build/speed_klu_rows``, read resonator_g 0.0039112 and integ_settle 15.38 ns, both met, and integ_step's post script reads hold_err_pct 0.3573% against 0.3582% on the integ_step waveform of the run before.

Estimate for CI
~~~~~~~~~~~~~~~

CI has taken 310 to 385 core-minutes (README, Run time). mod_dc's 22 transistor runs take about 140 of them, and the 20 derivations of mod_dc and model_sndr about 70. With 14 to 30% off the transistor runs and about 19% off each derivation, CI would take about 33 to 55 core-minutes less, about 255 to 350 core-minutes, which is still about twice the 150 allowed. It was not run. The figures that would close the gap are the iterations of the failing points at -40 C and the length of the run, and neither can be changed by a solver option of this ngspice (doc/failures.rst).
