Kick of the hold on T
=====================

At the hold TH lifts S by up to 3 V, and whatever capacitance S shares with T lifts T with it.
In the hold bench at fast_hot the code-0 columns' T rose to 3.676 V with vdd at 3.6 V,
which forward-biased TR's drain junction by 76 mV. The held level still met the hold
row, because a charge put on T is undone at the restore and never reaches B's node charge. The
same kick lifts T and B by up to 175 mV in the table mode's coarse hold, where B is still
clamped and the one-way clamp cannot pull it back (review K2).

Cause
-----

The extracted core had 7.2 fF between S and T. About 4 fF of it was the edges of the four CO
plates, 5 um from the CM plates that ring them on TopMetal1, and the rest T's trunk, which
leaves the array between two CM plates south of CO.

Fix
---

A vss ring on TopMetal1 now runs in the gaps around CO, open only where T's trunk leaves (Khomet
core layout, section Capacitor array). S and T now share 3.3 fF, and T has about 9 fF more to
vss. In the hold bench at fast_hot the code-0 columns' T now sits at 3.529 V after the hold and
3.535 V 22 us later, 65 mV below vdd. In conv_linear the rise of code 0's T at its hold fell from
0.17 V to 0.06 V at tt with vdd 3.0 V, from 0.14 V to 0.04 V at slow_cold and from 0.20 V to
0.08 V at ff, 85 C and 3.0 V.

The restore step of code 0, which was made of that kick, is now under 0.1 V and can have either
sign, so conv_linear no longer prints the restore share of code 0 (restore_alpha_code0). The
code-255 column's 2 V step still gives restore_alpha.

Runs
----

.. list-table::
   :header-rows: 1

   * - commit
     - S to T
     - code 0's T after the hold, fast_hot
     - 22 us later
     - held drift (hold_level)
   * - 28882b4
     - 7.2 fF
     - 3.676 V
     - 3.679 V
     - 0.568 mV
   * - 58efb48
     - 3.3 fF
     - 3.529 V
     - 3.535 V
     - 0.537 mV

The held levels are ``signoff sim signoff/khomet.toml hold --corner fast_hot`` (readings
held_t_from0 and held_t_to0). The first row was run from a copy of commit 28882b4, the second
at commit 58efb48. S to T is the extracted netlist of each run (core.spice). The rise of T at
the hold is sample_t_from less vs in ``signoff sim signoff/khomet_core.toml conv_linear`` at
commit 28882b4 and at commit f71fea6.
