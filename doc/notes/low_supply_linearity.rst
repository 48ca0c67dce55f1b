Linearity at the fast, hot, low-supply crossing
===============================================

At ff, 85 C and vdd 3.0 V the extracted core gave a linear INL of 12.89 mV, against the
specification's 12.5 mV. The errors were positive and largest at codes 146 to 219, so the top
of the transfer was compressed. The same run put code 255 at 2.643 V, only 0.357 V below vdd,
and tt and slow_cold at 3.0 V showed the same shape at 9.19 and 5.52 mV.

Cause
-----

TM2 (4 um by 2 um) was too weak to bring 10 pF near cutoff in the 28-clock window. It ended the
window still in strong inversion, about 0.2 V above its threshold, where the overdrive left after
a time t is roughly 2C/(beta t) and still depends on where the line started. A top code starts
with only about 0.5 V of overdrive at 3.0 V, against 2 V for code 0, so it ends lower.
A development deck that is not kept showed this alone, with TM2 metering 10 pF from 3.0 V
through 3 kOhm and TD for 1.792 us at fixed gate levels: line less B fell by 63 mV from B = 0.1 V to B = 1.9 V at tt, with a bow
of 17 mV in the middle. The earlier finding that raising vs did not help fits, because TM1 was
never the limit.

In weak inversion a wider device only shifts both metering lags by n Ut ln of the width ratio.
Here TM2 is far from weak inversion at the end, so a stronger TM2 removes the compression and
lowers the line, and a stronger TMR raises B0.

Fix
---

TM2 and TMR are 8 um by 1 um, four times the current factor of 4 by 2 at the same gate area, so
TM2's gate capacitance on B, alpha and the threshold matching stay where they were. The same
deck gave a bow of 2.7 mV and a fall of 12 mV from B = 0.1 V to 1.9 V, lowered line less B
by 0.17 to 0.22 V and raised B's clamp level by 0.08 to 0.13 V. The line should therefore fall
by about 0.09 V at every corner, and B0 at slow_cold rise by about 0.08 V. That rise pays for a
lower vb, so vb went from 0.90 V to 0.80 V. Before the run we expected an INL of 2 to 5 mV at
the crossing, a top level near 2.505 V at every corner at vdd 3.0 V and B0 near 0.15 V at
slow_cold, and the runs below agree. At slow_cold the 8/1 devices alone, with vb left at
0.90 V, moved code 0 by -95 mV, code 255 by -62 mV and B0 by +68 mV, and lowering vb by 0.1 V
then moved them by -83, -82 and -86 mV.

The mend leaves the top of the staircase mode at or below 2.507 V at vdd 3.0 V at every corner,
so the table mode's fine lead-in (about 55 mV) still leaves about 0.44 V of precharge margin.
The crossing is kept as the row linearity_low_supply of the core configuration.

With the compression gone, every corner showed a bow of the other sign that the compression
used to cover, largest at slow_cold (9.0 mV at code 73, errors negative from code 7 to 219).
The linear staircase's pedestal had been tuned against the compression, so it was retuned to
46 mV at 27 C rising 0.285 mV/K (note Spill pedestal).

Other rows
----------

The mend moved the other rows as follows, all still met except the gamma rows, which were
already out of reach:

.. list-table::
   :header-rows: 1

   * - row
     - before (CI of commit 83e9f31)
     - after
   * - swing, tt / slow_cold / fast_hot
     - 1.647 / 1.621 / 1.657 V
     - 1.672 / 1.656 / 1.679 V
   * - gamma conversion, tt / slow_cold / fast_hot
     - 30.2 / 25.4 / 38.6 mV
     - 35.7 / 29.6 / 43.6 mV
   * - threshold compensation goal, largest distance from tt
     - 2.97 mV
     - 5.19 mV
   * - threshold mismatch, sigma of 20 samples at tt
     - 1.60 mV
     - 2.37 mV
   * - hold_level and hold_line at fast_hot
     - 0.568 and 0.027 mV
     - 0.537 and 0.039 mV
   * - tm1_headroom at ff, 85 C and 3.0 V
     - 0.278 V
     - 0.254 V

The gamma staircase keeps its own pedestal, which was tuned with the compression in place, and
its error grew by about 5 mV at every corner. The after column is ``signoff sim
signoff/khomet.toml`` of conv_gamma at commit f71fea6 (the gamma staircase has not changed
since), of thresh (at tt, slow_cold and fast_hot, and ``--corner tt --samples 20``) and hold at
commit 58efb48, and tm1_headroom from the crossing's run at 58efb48.

Runs
----

Every row is ``signoff sim signoff/khomet_core.toml conv_linear`` on the extracted core, with
``--corner fast_hot --at vdd=3.0``, ``--corner tt --at vdd=3.0`` or ``--corner slow_cold``
(``--at vdd=3.0`` on the last row, which is the same corner).

.. list-table::
   :header-rows: 1

   * - commit
     - INL, ff 85 C 3.0 V
     - code 0 and code 255, ff 85 C 3.0 V
     - INL, tt 3.0 V
     - INL, slow_cold
     - code 255, tt 3.0 V and slow_cold
     - B0 at slow_cold
   * - 28882b4 (TM2 and TMR 4/2, vb 0.90 V)
     - 12.89 mV
     - 1.040 V, 2.643 V
     - 9.19 mV
     - 5.52 mV
     - 2.643 V, 2.641 V
     - 0.171 V
   * - af4f6dc (8/1, vb 0.80 V)
     - 2.53 mV
     - 0.846 V, 2.507 V
     - 3.75 mV
     - 9.20 mV
     - 2.506 V, 2.503 V
     - 0.155 V
   * - f71fea6 (and T screened from S)
     - 2.24 mV
     - 0.846 V, 2.501 V
     - 3.54 mV
     - 9.02 mV
     - 2.500 V, 2.497 V
     - 0.153 V
   * - 58efb48 (and the pedestal retuned)
     - 2.27 mV
     - 0.846 V, 2.501 V
     - 2.40 mV
     - 2.42 mV
     - 2.506 V, 2.507 V
     - 0.150 V

The run with vb at 0.90 V is ``signoff sim signoff/khomet_core.toml conv_linear --corner
slow_cold --at vdd=3.0`` on a copy of commit f71fea6 with vb set back to 0.90 V in
benches/rig.inc. The test bench of TM2 alone is a scratch deck outside the project
(sg13_hv_pmos at the kit's tt, ss and ff corners, at 27, -20 and 85 C, with TD, 3 kOhm and
10 pF, and TMR charging 2.08 pF from 0 V for 0.544 us through TBH and TBR). It was not kept,
because conv_linear carries the check on the whole circuit.
