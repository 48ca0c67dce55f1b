TM1 headroom at the low supply
==============================

With R0 at 0.95 V the first cut left TM1 only 0.039 V between drain and source at the end of the
ramp at ff, 85 C and vdd 3.0 V, and the linear INL there was 37.4 mV, largest at code 146. Late
codes lost part of their sample because TM1 was no longer saturated.

Cause
-----

T starts each line at vs, which follows vdd down by 0.6 V from the fast_hot corner, while S is
set by the staircase and the spill, which do not move with the supply. The ff process at 85 C
also has the lowest threshold, so its spill level S0 is the highest of all corners. The budget
had taken S0 as 0.10 V, but the first cut measured 0.227 V at slow_cold and more at fast_hot.

Fix
---

R0 is 0.80 V, 0.15 V lower, which lowers S0 by about 0.12 V at every corner. S0 at slow_cold
is then about 0.11 V, still above 3 n Ut (about 0.085 V at -20 C), so the spill keeps its time
law. The linear staircase's span went from 0.78 V to 0.74 V as well, because the lower S range
gave a line swing of 1.71 V or more, which only cost headroom. The least T less S at the
crossing is kept as the project's row tm1_headroom (at least 0.12 V on fast_hot at vdd 3.0 V).

Lowering R0 moved the best pedestal. With the 60 mV pedestal of the first cut the linear INL at
tt rose from 4.2 mV (``signoff run`` at commit 07d4e3b) to 18.2 mV, largest at code 36 (``signoff
sim signoff/khomet.toml conv_linear --corner tt --samples 0 -j 1`` on a copy of commit 6fac986,
18.176 mV), and the pedestal was retuned (note Spill pedestal).

Runs
----

.. list-table::
   :header-rows: 1

   * - circuit
     - least T less S, ff 85 C 3.0 V
     - S0 at slow_cold
     - linear INL, ff 85 C 3.0 V
   * - R0 0.95 V, span 0.78 V (first cut)
     - 0.039 V
     - 0.227 V
     - 37.4 mV
   * - R0 0.80 V, span 0.78 V, 60 mV pedestal
     - 0.168 V
     - 0.116 V
     - 13.8 mV
   * - R0 0.80 V, span 0.74 V, 48 mV pedestal
     - 0.259 V
     - 0.110 V
     - 20.5 mV

Each row is ``signoff sim signoff/khomet.toml conv_linear --corner fast_hot --at vdd=3.0`` and
``--corner slow_cold`` on the circuit named. The first row is from commit 1a7e635 and the second
from commit 6fac986. The third is from the decks that signoff wrote in the second row's runs,
with their staircase include replaced by the 0.74 V span and 48 mV pedestal and run with
ngspice. The INL at the crossing is the subject of the crossings record.
