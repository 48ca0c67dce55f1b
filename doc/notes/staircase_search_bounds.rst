Staircase search bounds
=======================

The first search for a staircase that follows temperature chose spans of 0.94 and 0.96 V at
-20 and 27 C, with line swings of 2.34 to 2.45 V by the law, and put the gamma error near 8 to
11 mV there. No such staircase can be built: with code 0 near 0.84 V the top code would sit
near 3.2 V, above a 3.0 V supply.

Cause
-----

The search held only a least swing and TM1's headroom at the ff, 85 C, 3.0 V crossing. While one
design at 27 C fixed every temperature through absolute temperature, that headroom bound the
span everywhere. Once each temperature got its own design, nothing bound the span at -20 and
27 C. A larger span shrinks the lag's bend against the swing, so the search ran to the edge of
its grid.

Fix
---

Every search now holds the swing at 1.75 V or less, so that the line's top stays 0.4 V under
vdd at 3.0 V for TM2's precharge (code 0 lands at 0.836 to 0.846 V in make lag's conversion
runs), and TM1's headroom of 0.12 V with vdd at 3.0 V at every corner it judges, not only at
the crossing. Attempt 4 was chosen with both bounds (Gamma conversion attempts, Attempt 4).

Runs
----

The first search ran ``scripts/lag_law.py`` on the runs of ``make lag`` from an uncommitted tree
based on commit 9e130f0, with only the tt pairings fitted. Its printout is not kept, and the
figures above are from that printout as it was read then. The bounds are in ``make lag`` at
commit 13fef25 (doc/records/lag_law.txt).
