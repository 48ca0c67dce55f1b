Crossings
=========

The three sign-off corners pair the slow process with the low supply and the cold end, and the
fast process with the high supply and the hot end. The ranges also allow the other pairings, and
each block's shortest bench was run once at those, outside CI. Where a row's figure misses at a
crossing, the case is kept as a project row or listed in signoff/pending.

.. list-table::
   :header-rows: 1

   * - crossing
     - what it stresses
   * - ss, 3.0 V, -20 C, vddl 1.08 V
     - the slow_cold corner itself: weakest switches, lowest spill level, least precharge margin
   * - ff, 3.0 V, 85 C, vddl 1.32 V
     - TM1's headroom (highest spill level, lowest T) and the output stage's precharge margin
   * - ss, 3.6 V, -20 C, vddl 1.08 V
     - the level shifter: strongest cross-coupled loads against the weakest pull-downs
   * - ff devices with MIM and wiring at wcs, ss devices with them at bcs
     - passives against transistors

Results
-------

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ss 3.0 V -20 C
     - ff 3.0 V 85 C
     - ss 3.6 V -20 C
     - ff, passives wcs (3.6 V 85 C)
     - ss, passives bcs (3.0 V -20 C)
   * - conv_linear
     - endpoint INL (limit 12.5 mV)
     - 7.38 mV
     - 15.41 mV, missed
     - not run
     - 11.32 mV
     - 6.96 mV
   * - conv_linear
     - least T less S (at least 0.12 V)
     - 0.391 V
     - 0.270 V
     - not run
     - 0.862 V
     - 0.391 V
   * - thresh
     - mid-code level
     - THRESH_SC
     - 1.878 V
     - 1.867 V
     - not run
     - not run
   * - ls_flip
     - hold shifter's flip from the wrong state
     - 1.88 ns
     - 1.92 ns
     - 1.69 ns
     - not run
     - not run
   * - tgate_ron
     - worst on-resistance
     - 1353 Ohm
     - 988 Ohm
     - 1011 Ohm
     - not run
     - not run

The linear staircase is the one of commit faf45c6 (49 mV pedestal at 27 C rising 0.233 mV/K,
0.74 V span, R0 0.80 V). Runs:

- ss 3.0 V -20 C is the slow_cold corner: ``signoff sim signoff/khomet.toml BENCH --corner
  slow_cold``.
- ff 3.0 V 85 C: ``signoff sim signoff/khomet.toml BENCH --corner fast_hot --at vdd=3.0``.
- ss 3.6 V -20 C: ``signoff sim signoff/khomet.toml BENCH --corner slow_cold --at vdd=3.6``.
- thresh away from slow_cold: its rows fix 3.3 V and 27 C, so ``--at`` cannot reach a crossing,
  and the deck signoff wrote was run by hand with ngspice after its ``.temp`` and vddl were set
  to the crossing's.
- The passives crossings: the conv_linear decks of fast_hot and slow_cold, run by hand with
  ngspice after their res, cap and hbt libraries were swapped to wcs and to bcs.

ls_flip and tgate_ron ran at commit 909443f, the others at commit faf45c6.

What the crossings showed
-------------------------

The linear INL grows as the supply falls: 3.2 mV at tt and 3.3 V, 11.3 mV at tt and 3.0 V, and
15.4 mV at ff, 85 C and 3.0 V, each largest at codes 146 to 219, where the line sits high against
the endpoint fit. TM1 is not the cause: with vs raised from vdd less 0.2 V to vdd less 0.05 V at
tt and 3.0 V, the least T less S rose from 0.33 V to 0.48 V and the INL stayed at 11.3 mV. The
top codes are metered by TM2 from a precharge only 0.3 V above their final level at 3.0 V, and
in the 28-clock window a line that starts close to its level ends closer to cutoff than one that
starts 2 V away, so the top of the transfer is compressed. A wider TM2, with TMR widened with it
to keep the threshold match, shortens that lag; it is not built yet, and the ff 3.0 V 85 C
crossing stays listed in signoff/pending with its figure. The slow_cold corner carries the same
term at 3.0 V (+7.4 mV at code 219) and meets the row.

Lowering R0 to 0.80 V kept TM1 saturated at every crossing (note TM1 headroom at the low
supply). The shifter and the line switch work at every crossing tried.

The ff process with wcs passives moved the early codes of the linear transfer up by about 9 mV
against bcs passives (11.3 mV at code 36), still within the row.
