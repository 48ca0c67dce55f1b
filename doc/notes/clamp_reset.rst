Clamp reset after a high code
=============================

When B is grounded at clock 292, CO drags T down by the held step, up to 2 V after code 255,
and TR must bring T back to vs before TB lets go of B. If T is still low then, its recovery
lifts the floating B above B0, the clamp can only source current, and the next line is off by
hundreds of millivolts. With the two-clock kb pulse of the plan and a 50 kOhm TR that is what
happens (second review, case 1).

Fix
---

kb now lasts from clock 292 to 302, and kc starts at 303, so T settles before the clamp starts.
TR is 0.6 um by 2 um (about 35 kOhm, 70 ns on CO), narrow and long for the hold leakage but fast
enough for the longer pulse. TR also carries the spill current of S, which stretches its
recovery to about 200 ns, and the ten clocks still cover that.

The conversion benches run two lines: the first alternates codes 255 and 0 across the columns,
and the second is the one judged, so code 0 follows a line of 255 and code 255 follows a line
of 0.

Runs
----

In the one-column development deck (see the pedestal note), code 0 after a line of 255 landed
0.4 mV from code 0 after a line of 0, and code 255 after 255 landed 0.8 mV from 255 after 0.
