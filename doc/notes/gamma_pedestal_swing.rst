Gamma pedestal and swing
========================

Raising the gamma staircase's spill pedestal from 60 to 102 mV halved the gamma error, and the
line swing fell from 1.639 V to 1.558 V at tt and to 1.542 V at fast_hot, below the 1.6 V row.

Cause
-----

S spills to one threshold below the pedestal, so a higher pedestal raises the level that the
ramp starts from while the top of the ramp stays where it was. The metered charge, and with it
T's fall and the line swing, shrinks by three times that rise. Code 0 is not affected, because
the 30 mV first step stays below the pedestal and TM1 barely conducts on it. TM1's headroom
grows by the same amount.

Fix
---

The levelling drain of attempt 3 adds charge to the sample without raising S, and the first fit
of the lag law sized it together with the pedestal and the span so that the swing stays above
1.62 V (Gamma conversion attempts, section Attempt 3).

Runs
----

``signoff sim signoff/khomet.toml conv_gamma`` at tt, slow_cold and fast_hot, commit 022422f,
against the same runs at tt and slow_cold at commit 6fac986. The fast_hot run at 6fac986 timed
out, so that corner has no figure from before the change.
