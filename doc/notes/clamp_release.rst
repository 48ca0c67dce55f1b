B below ground when the clamp opens
===================================

The plan keeps B above ground at all times (B range 0.13 V to 2.1 V). The restore readings of
conv_linear show that B dips below ground for about one clock, between the opening of TBR at
clock 257 and the restore at 258.

.. list-table::
   :header-rows: 1

   * - corner
     - B at 257 + 40 ns, code 0
     - code 255
     - fall of B and T at code 0
     - in line millivolts
   * - tt
     - -25 mV
     - -75 mV
     - 145 mV and 144 mV
     - -3.1 mV
   * - slow_cold
     - -112 mV
     - -132 mV
     - 127 mV and 126 mV
     - -2.4 mV
   * - fast_hot
     - +90 mV
     - +29 mV
     - 164 mV and 162 mV
     - -3.8 mV

Cause
-----

kc falling is the only edge in that window. TBR's turn-off charge goes into B while T still
floats (TR closes only at 258), so B and T fall together through CO by over 100 mV, although
the charge itself is only 2 to 4 mV of line. The restore then lifts both, and B is back at
0.11 to 0.29 V before the drive (b_before_code0_v).

Fix
---

None yet. The line sees only the charge, a constant offset that the endpoint correction takes
out and the error model carries with the other injections. At -132 mV the drains of TB and TBR
on B are far from conducting at -20 C, so the sample is not drained, but the plan's B range does
not hold in that clock. The order of the edges must stay, because B has to float before TR
moves T. A smaller TBR, or a dummy switch that takes back its charge, would keep B above ground;
that is a circuit change and is not made here.

Runs
----

``signoff sim signoff/khomet.toml conv_linear --corner CORNER`` at tt, slow_cold and fast_hot,
commit 6d8ebf2 (readings restore_b_from0, restore_b_from7 and the held sample of code 0).
