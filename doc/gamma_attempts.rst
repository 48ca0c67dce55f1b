Gamma conversion attempts
=========================

The gamma rows ask for every line within 12.5 mV of the gamma-2.2 staircase after endpoint gain
and offset correction at every corner, and within 6.25 mV at the typical corner alone. The plan's
review predicted a floor near 115 mV at the typical corner (finding 13): TM1 meters in weak
inversion, so its lag follows the local slope of the staircase, and the gamma staircase's slope
changes more than tenfold across the codes. Its first 40 codes are nearly flat, so after the
30 mV first step S keeps creeping for microseconds. The term does not depend on device sizes.

Each attempt below says what the circuit was and what conv_gamma measured. Three recorded
attempts are owed before the rows can be called out of reach.

Attempt 1: first cut
--------------------

The circuit of the first whole chain: TM1 4 um by 4 um, CM:CO of 12:4 units of 0.5 pF, TMR and
TM2 4 um by 2 um, TR 1.2 um by 2 um, the plan's timing with kb stretched to clock 302, and a
staircase with R0 = 0.95 V, a 30 mV first step, a 0.78 V span and a 60 mV spill pedestal.
Nothing was tuned toward the gamma rows.

.. list-table::
   :header-rows: 1

   * - corner
     - worst error
     - at code
     - swing
   * - tt
     - +116.2 mV
     - 73
     - 1.671 V
   * - slow_cold
     - +98.5 mV
     - 36
     - 1.639 V
   * - fast_hot
     - +143.2 mV
     - 73
     - 1.693 V

The errors are all positive and peak at codes 36 to 73, where the staircase is flattest: the
line sits high because S has fallen behind the flat part of the ramp by less than it falls
behind the steep top, which sets the endpoint gain. On the linear staircase the same circuit
stays within 4.2 mV at tt.

Run: ``signoff run signoff/khomet.toml`` at commit 07d4e3b, conv_gamma at tt, slow_cold and
fast_hot, schematic with estimated wire loads. At commit 9d0056d, with a 0.76 V span and a 0.6 um
TR, the same run gave 118.2, 99.2 and 145.3 mV.
