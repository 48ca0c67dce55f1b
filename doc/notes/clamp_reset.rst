Clamp reset after a high code
=============================

When B is grounded at clock 292, CO drags T down by the held step, up to 2 V after code 255,
and TR must bring T back to vs before TB lets go of B. If T is still low then, its recovery
lifts the floating B above B0, the clamp can only source current, and the next line is off by
hundreds of millivolts. The second review worked this case through for the plan's two-clock kb
pulse and a 50 kOhm TR (case S1 of the design review); it was not simulated in that form here.

Fix
---

kb now lasts from clock 292 to 302, and kc starts at 303, so T settles before the clamp starts.
TR also carries the spill current of S, which stretches its recovery. TR was first 0.6 um by
2 um (about 35 kOhm at tt). That was enough at tt (0.45 mV between the two histories) but not at
slow_cold (2.87 mV against the project's 2 mV row line_history), so TR is now 1.2 um by 2 um,
still long for the hold leakage.

The conversion benches run two lines: the first alternates codes 255 and 0 across the columns,
and the second is the one judged, so code 0 follows a line of 255 and code 255 follows a line
of 0. In conv_linear the first two columns both convert code 0, one after 255 and one after 0,
and their difference is the figure history_mv.

Runs
----

The 0.45 mV and 2.87 mV above are conv_linear's history_mv with the 0.6 um TR. The run that first
gave them is not recorded. ``signoff sim signoff/khomet.toml conv_linear --corner slow_cold,tt
--samples 0 -j 1`` on a copy of commit 5f56f18, which added the row and still had that TR, gives
2.868 mV at slow_cold and 0.450 mV at tt. The figures with the present TR are in the README. Code
0 after a line of 255 also landed 0.4 mV from code 0 after a line of 0 at tt in the one-column
development deck of the pedestal note, which was not kept, and that run is not recorded.
