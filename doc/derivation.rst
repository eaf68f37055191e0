Model parameter derivation
==========================

The real-number model (model/sdm.sv) takes its parameters from block benches simulated at the corner of its run. ``params::derive`` in benches/model_params.tcl writes each block deck with the sign-off's header and netlist, runs it in ngspice and reads the figures listed below. The capacitor networks are read from spice/integ1.spice and spice/integ2.spice, and vref and temp_k come from the corner. model_sndr and mod_dc derive the parameters again in each of their runs, once for every corner, input and mismatch sample, so the time of one derivation is paid in each of those runs.

Block benches
-------------

===========  ==============================================  ================  ====================
Bench        Parameters                                      Analyses          Step limit, length
===========  ==============================================  ================  ====================
integ_coef   a1, b1, g, a2, b2                               transient         0.2 ns, 3.17 us
ota_ac       gain_m110_db to gain_p110_db, ugf_hz            op, ac
ota_noise    ota_noise_vrthz, ota_noise_inband_vrthz, and    op, ac, noise
             the input capacitance in beta1 and beta2
integ_step   slew_vps, tau1_s, settle_ns, model_settle_ns,   transient         0.1 ns, 1.78 us
             and tau2_s through beta1 / beta2
clock        tphase_s (ph2_ns)                               transient         10 ps, 395 ns
comp_offset  voffset (offset_v negated)                      transient         0.1 ns, 5.16 us
===========  ==============================================  ================  ====================

Each deck ends its control block with ``rusage all``, so the log of every run (blocks/BENCH/BENCH.log in the run folder of model_sndr or mod_dc) gives ngspice's time points, Newton iterations, analysis time and total time.

Steps and lengths
-----------------

The steps were chosen from ngspice's statistics and from the figures that each deck gives at other step limits. The figures in this section come from the block deck that ``signoff sim signoff/modulator.toml model_sndr --corner CORNER --samples 0`` writes, with only the fourth argument of its tran line changed, run alone as ``ngspice -b BENCH.sp`` in its block folder.

clock keeps its 10 ps limit. At 20 ps the run stops with "timestep too small" at a clk edge, and at 25, 40, 50 and 100 ps ph2_ns at tt reads 1.8, 0.4, 1.6 and 34 ps below its value at 10 ps. A 5 ps limit reproduces the 10 ps value to 0.1 ps at tt and 0.3 ps at ff_cold. The deck now saves the 13 vectors that it reads in place of every node, and it stops at 395 ns, 13 ns after the last edge that it reads. That edge is ph2 falling at the end of cycle 5, at 381.6 ns at ss_cold and ss_hot in ``signoff sim signoff/modulator.toml clock comp_offset --corner ss_cold,ss_hot,ff_cold --samples 0``. The figures that the deck prints are unchanged at tt and ff_cold, with 6% fewer time points.

comp_offset limits its step to 0.1 ns in place of 50 ps. Coarser limits give wrong decisions far from the threshold, so they cannot be used:

* 27 changes of decision at 0.2 ns at ff_cold, with offset_v at 1.5 mV
* 23 changes of decision at 0.5 ns at tt
* a -1 at the highest input at 1 ns at tt, which stops the deck

At 0.1 ns each of tt, ss_hot, ss_cold and ff_cold gives one change of decision (the same run as above), and three mismatch samples at tt (``signoff sim signoff/modulator.toml comp_offset --corner tt --samples 3``) read the same offsets as at 50 ps (-9.25, 6.25 and -2.75 mV).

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

integ_coef keeps its 0.2 ns limit. At 0.3 and 1 ns, a1 and b2 at tt move further from the 0.2 ns values than the finer limits do:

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

Note that at ff_cold the coefficients have not converged at 0.2 ns. g reads 0.00319 there and 0.00347 at both finer limits, so the resonator_g row at ff_cold reads about 8% below its value at a finer step, still inside its 0.002 to 0.006.

Run time
--------

The CPU time of one deck moved by up to 40% between runs on the shared machine, while the time points and iterations repeat to the count, so both are given. Each pair of figures below comes from the deck before and after the changes above, run side by side as two jobs by ``ngspice -b BENCH.sp`` in the block folders of ``signoff sim signoff/modulator.toml model_sndr --corner CORNER --samples 0`` at each corner. The process time of each ngspice run, as /usr/bin/time reports it, was within 0.05 s of ngspice's total time.

=============  ========  ========  ========  ========  =========  =========  =========  =========
tt             Time points         Newton iterations   Analysis time (s)     ngspice total (s)
-------------  ------------------  ------------------  --------------------  --------------------
Bench          before    after     before    after     before     after      before     after
=============  ========  ========  ========  ========  =========  =========  =========  =========
integ_coef     23307     23307     83978     83978     115.3      127.0      116.8      128.5
ota_ac                             4374      4374      0.7        1.1        1.2        1.7
ota_noise                          1964      1964      0.3        0.5        0.7        1.0
integ_step     20846     20846     67474     67474     91.3       85.3       92.6       86.6
clock          42110     39604     92596     87084     30.6       24.8       31.4       25.5
comp_offset    104339    52848     238375    135766    38.9       25.6       39.3       26.2
all six                                                277.1      264.2      282.0      269.5
=============  ========  ========  ========  ========  =========  =========  =========  =========

=============  ========  ========  ========  ========  =========  =========  =========  =========
ff_cold        Time points         Newton iterations   Analysis time (s)     ngspice total (s)
-------------  ------------------  ------------------  --------------------  --------------------
Bench          before    after     before    after     before     after      before     after
=============  ========  ========  ========  ========  =========  =========  =========  =========
integ_coef     25465     25465     134373    134373    170.6      172.3      171.9      173.9
ota_ac                             3662      3662      0.6        0.9        1.0        1.5
ota_noise                          848       848       0.1        0.2        0.5        0.8
integ_step     21837     21837     92170     92170     105.5      111.5      106.6      112.7
clock          42152     39642     97314     91441     32.6       26.4       33.2       27.1
comp_offset    104296    53082     240403    138020    33.0       23.8       33.5       24.3
all six                                                342.5      335.0      346.6      340.2
=============  ========  ========  ========  ========  =========  =========  =========  =========

The Tcl part of the derivation (reading the samples, the settling fit and the capacitor networks) takes under 0.2 s. In the derivation runs themselves, ``/usr/bin/time signoff sim signoff/modulator.toml model_sndr --corner tt --samples 0`` took 258 s of CPU before and 247 s after, and 315 s and 332 s at ff_cold, where integ_coef and clock alone ran 13 and 11 s slower with the same or fewer time points.

The derivation stays above 240 s of CPU at tt. integ_coef and integ_step take most of it, and at a 1 ns limit, where their figures have already left their noise, they still take 76 s and 36 s at tt. A derivation of 30 s at tt is therefore out of reach by the choice of steps, saves and lengths. It would need fewer simulated cycles or a smaller circuit in those two benches, which changes what they measure.

Parameters before and after
---------------------------

The table gives every parameter of ``params::names`` from ``signoff sim signoff/modulator.toml model_sndr --corner CORNER --samples 0``, before and after the changes above. The noise of a parameter from a transient deck is the largest change from its value before among the runs of the same deck at finer step limits (0.05 ns for integ_step, 0.1 and 0.15 ns for integ_coef, 5 ps for clock). The noise of voffset is one level of the staircase, 0.5 mV, because offset_v is the midpoint of the last level read as -1 and the first read as +1. Parameters from the corner, the netlist and the op, ac and noise analyses have no time step, and their decks changed only by ``rusage all``, so their noise is given as none.

======================  ==========  ==========  ==========  ==========  ===========  ===========
Parameter               tt          tt          ff_cold     ff_cold     Noise at tt  Noise at
                        before      after       before      after                    ff_cold
======================  ==========  ==========  ==========  ==========  ===========  ===========
vref                    0.8         0.8         0.8         0.8         none         none
a1                      0.49859     0.49859     0.49674     0.49674     0.0016       0.0045
b1                      0.49717     0.49717     0.49712     0.49712     0.00002      0.00015
g                       0.0038738   0.0038738   0.0031896   0.0031896   0.000057     0.00028
a2                      0.49762     0.49762     0.49636     0.49636     0.0014       0.0014
b2                      0.49423     0.49423     0.49514     0.49514     0.00076      0.0023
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
tau1_s                  2.7732e-09  2.7732e-09  2.3954e-09  2.3954e-09  3.7e-12      3.7e-12
tau2_s                  3.1871e-09  3.1871e-09  2.7581e-09  2.7581e-09  4.2e-12      4.3e-12
tphase_s                2.9885e-08  2.9885e-08  3.0151e-08  3.0151e-08  under 1e-13  3e-13
temp_k                  300.15      300.15      233.15      233.15      none         none
cnoise1_f               2.0176e-12  2.0176e-12  2.0176e-12  2.0176e-12  none         none
cnoise2_f               1.0068e-12  1.0068e-12  1.0068e-12  1.0068e-12  none         none
ota_noise_vrthz         1.2884e-08  1.2884e-08  1.0573e-08  1.0573e-08  none         none
ota_noise_inband_vrthz  5.2908e-08  5.2908e-08  5.3028e-08  5.3028e-08  none         none
voffset                 0.00025     -0.00025    0.00025     0.00025     0.0005       0.0005
settle_ns               15.38       15.38       13.24       13.24       0.02         under 0.01
model_settle_ns         15.38       15.38       13.24       13.24       0.02         0.10
======================  ==========  ==========  ==========  ==========  ===========  ===========

Every parameter but voffset at tt is unchanged to all the digits that the derivation prints. At tt the threshold falls on the level at 0 V, so offset_v reads half a level to either side of it, depending on the step. The deck at 25, 50 and 200 ps reads -0.25 mV there and at 0.1 ns +0.25 mV, and at ss_cold 50 ps and 0.1 ns read +0.25 mV and 0.2 ns -0.25 mV.

The SNDR of model_sndr at tt moves with voffset from 63.86 to 62.26 dB. ``model::run`` with the settings of model_sndr and the tt parameters from before, with only its noise seed changed from 17 to each of 1 to 12, reads 61.72 to 64.35 dB, and with voffset set to -0.5, -0.25, 0, 0.25, 0.5 and 1 mV it reads 62.77, 62.26, 62.96, 63.86, 64.12 and 63.73 dB. The change is inside the SNDR's spread over noise seeds. model_sndr at ff_cold reads 63.55 dB before and after.

Shortfall
---------

The derivation is meant to take at most 30 s of CPU at tt. It takes about 250 to 270 s, because integ_coef and integ_step keep the steps that their figures need and together take about 215 s at tt. Even at a 1 ns limit, where their figures are already out of their noise, they take 76 and 36 s. Reaching 30 s needs fewer simulated cycles or a smaller circuit in those two benches, which would change what they measure, so it was not done. Device bypass (``.option bypass=1``) took 6 to 13% off the two benches at tt but moved g from 0.00404 to 0.00388 and settle_ns from 15.48 to 15.28 ns (``signoff sim`` of both benches at tt with and without it), beyond their noise, so it was not kept.

Settling of the second integrator
---------------------------------

The derivation has no step of integ2, so the model gives integ2 the first integrator's slew, delay and overshoot and its tau scaled by beta1 / beta2, as 1 / (2 pi ugf beta) would scale it. benches/integ2_step.spice checks that scaling once, outside CI. It is integ_step's deck with integ2 as the integrator under test, driven from the same sources in place of y1 and loaded by the comparator on ph2db, and its post fits the same settling law (``signoff sim records/records.toml integ2_step --samples 0``, which also runs in ``make records``). integ1's Cg meets y2 only in ph1d, so it is not part of that load in ph2.

=================  ==========  ==========  ==========  ==========  ==========
tt                 slew        tau         delay       overshoot   0.5% time
                   (V/us)      (ns)        (ns)                    (ns)
=================  ==========  ==========  ==========  ==========  ==========
integ1, own step   95.3        1.379       6.23        0.565       15.38
integ2, own step   125.9       1.039       4.46        1.274       12.89
integ2 in model    95.3        1.585       6.23        0.565
=================  ==========  ==========  ==========  ==========  ==========

The integ1 row is the derivation of ``signoff sim signoff/modulator.toml model_sndr --corner tt --samples 0`` on the circuit with integ2's hold load still on ph1, and the integ2 rows come from the circuit with it on hold. Both steps are 0.5 V. integ2 slews 32% faster and settles 2.5 ns sooner than integ1, because its capacitors are half the size and load the OTA less in ph2, which the scaling by beta alone leaves out. The model's integ2 therefore settles later than its own step, so its settling error in the model is pessimistic. The derivation keeps the scaling, because a step of integ2 in every derivation would add its 51 s of analysis time at tt (21248 time points in the run above) to each of the 16 derivations of a whole sign-off run.
