Design review
=============

Each finding of the plan's review, with its state in this tree. No finding is closed yet, because the blocks that they concern are not built.

==== ================================================ ======== ================================================== ===================== =======
Case Failing case                                     Severity Fix                                                Covered by            State
==== ================================================ ======== ================================================== ===================== =======
R1   AC benches rest on an undefined operating point  blocker  bench-only DC path, operating point printed, deck  ota_ac, ota_loop      open
                                                               fails beyond 50 mV
R2   settling does not close at ss                    blocker  beta x GBW about 70 MHz, 70 deg in ph2, 600 ohm    integ_settle          open
                                                               switches
R3   large steps starve the mirror diode              major    minimum diode current by a clamp or tracking shunt integ_step             open
R4   margin checked only in ph2                       major    node-C pole placed for the ph1 hold                ota_pm, cmfb_pm       open
R5   DC error budget leaves out finite gain           major    1.3 mV offset sigma, 50 dB aim, Cg 1.25 um square  dc_mean rows          open
R6   CPU budget optimistic                            major    measure one 288-cycle run at tt and ss_cold        README timing         open
R7   settling bench measures the ph1 kick             minor    search up to ph2 falling, hold_err_pct apart       settle tests          tested
R8   dead bias reads ready at once                    major    compare with a forced copy, plant a dead start     bias_start            open
==== ================================================ ======== ================================================== ===================== =======

The settling measurement is tested on a known exponential with a later kick (tests/all.tcl, 15 passed, 0 failed).
