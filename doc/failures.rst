Design failures
===============

Switch resistance at mid-supply
-------------------------------

The transmission gate with standard-threshold devices (nMOS 8/0.15 um, pMOS 24/0.15 um) measured 10.6 kohm at 0.8 to 1.0 V at ss_cold, 1.62 V, against a budget of 600 ohm (DC runs at 0.2 to 1.4 V in 0.2 V steps, every corner). Both devices are near threshold there, because the gate drive at 1.62 V is about 0.6 to 1.0 V. Low-threshold devices of 4/0.35 um and 8/0.35 um measured at most 2.1 kohm in the same sweep. The fix is still open: low-threshold switches sized for 600 ohm, or another level for the virtual ground. The row stays on the pending list.
