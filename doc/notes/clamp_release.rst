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

On the extracted core
---------------------

The same readings on the extracted core, with TM2 and TMR at 8/1, vb at 0.80 V and T screened
from S (note Linearity at the fast, hot, low-supply crossing, note Kick of the hold on T), keep B
above ground in that clock at every corner:

.. list-table::
   :header-rows: 1

   * - corner
     - B at 257 + 40 ns, code 0
     - code 255
     - fall of B and T at code 0
     - in line millivolts
   * - tt
     - +219 mV
     - +146 mV
     - 54 mV and 53 mV
     - -2.9 mV
   * - slow_cold
     - +104 mV
     - +33 mV
     - 47 mV and 46 mV
     - -2.3 mV
   * - fast_hot
     - +366 mV
     - +282 mV
     - 60 mV and 59 mV
     - -3.5 mV

The fall is about a third of the schematic's, which fits the larger capacitance that the
extraction puts from B and T to vss (about 65 fF against 28 fF of estimated wire), while the
charge, in line millivolts, stays about the same. Code 255 at slow_cold keeps the least room, 33 mV. It was
138 mV at commit 28882b4, where the kick of the hold still lifted B by about 0.1 V before the
release. The phase order is unchanged.

Runs
----

``signoff sim signoff/khomet.toml conv_linear --corner CORNER`` at tt, slow_cold and fast_hot,
commit 6d8ebf2 (readings restore_b_from0, restore_b_from7 and the held sample of code 0).
The extracted core's figures are ``signoff sim signoff/khomet_core.toml conv_linear --corner
CORNER`` at commit f71fea6 (readings restore_b_from0, restore_b_from7, sample_b_to and
sample_t_to), and code 255 at commit 28882b4 is the same run at slow_cold on that commit.
