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

The figures are from commit 58efb48: TM2 and TMR 8 um by 1 um, vb 0.80 V, T screened from S in
the layout and the linear pedestal retuned (notes Linearity at the fast, hot, low-supply
crossing, Kick of the hold on T and Spill pedestal). Every conversion runs on the extracted
core.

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
     - 2.42 mV
     - 2.27 mV
     - 3.97 mV
     - 7.87 mV
     - 4.46 mV
   * - conv_linear
     - code 255 (top level)
     - 2.507 V
     - 2.501 V
     - 2.515 V
     - 2.525 V
     - 2.496 V
   * - conv_linear
     - least T less S (at least 0.12 V)
     - 0.382 V
     - 0.254 V
     - 0.976 V
     - 0.843 V
     - 0.382 V
   * - thresh
     - mid-code level
     - 1.673 V
     - 1.672 V
     - 1.676 V
     - 1.683 V
     - 1.669 V
   * - ls_flip
     - hold shifter's flip from the wrong state
     - 1.88 ns
     - 1.92 ns
     - 1.69 ns
     - 1.61 ns
     - 1.88 ns
   * - tgate_ron
     - worst on-resistance
     - 1353 Ohm
     - 988 Ohm
     - 1011 Ohm
     - 762 Ohm
     - 1353 Ohm

At ff, 85 C and vdd 3.0 V the circuit before the mend gave 15.41 mV on the schematic (commit
faf45c6) and 12.89 mV on the extracted core (commit 28882b4), with code 255 at 2.643 V. The
crossing is now kept as the row linearity_low_supply of signoff/khomet_core.toml.

The linear staircase is the one of commit 58efb48 (46 mV pedestal at 27 C rising 0.285 mV/K,
0.74 V span, R0 0.80 V). Runs, all at commit 58efb48 unless a line says otherwise:

- ss 3.0 V -20 C is the slow_cold corner: ``signoff sim signoff/khomet_core.toml conv_linear
  --corner slow_cold --at vdd=3.0``.
- ff 3.0 V 85 C: ``signoff sim signoff/khomet_core.toml conv_linear --corner fast_hot --at
  vdd=3.0``.
- ss 3.6 V -20 C: ``signoff sim signoff/khomet.toml conv_linear --corner slow_cold --at
  vdd=3.6``. The two configurations write the same conversion deck, and at tt both gave
  4.926 mV at commit f71fea6.
- thresh: its rows fix 3.3 V, 27 C and 1.2 V, so ``--at`` cannot reach a crossing. The decks
  that ``signoff sim signoff/khomet.toml thresh --corner slow_cold`` and ``--corner fast_hot``
  wrote (run.sp) were copied and run with ``ngspice -b run.sp`` beside signoff's own
  .spiceinit, after their ``.temp``, ``vdd`` and ``vddl`` parameters were set to
  the crossing's (-20 C, 3.0 or 3.6 V, 1.08 V from the slow_cold deck; 85 C, 3.0 or 3.6 V,
  1.32 V from the fast_hot deck).
- The passives crossings: the run.sp decks of fast_hot and slow_cold that signoff wrote for
  conv_linear (khomet_core, with ``--at vdd=3.6`` and ``--at vdd=3.0``), thresh, ls_flip and
  tgate_ron (khomet; ls_flip and tgate_ron at commit fd28232, whose benches and blocks are
  those of 58efb48) were copied and run with ``ngspice -b run.sp`` after the res, cap and hbt
  libraries were swapped to wcs (fast_hot, at 3.6 V and 85 C) and to bcs (slow_cold, at 3.0 V
  and -20 C), and for thresh after the temperature and supplies were set as above. conv_linear's figures
  are then from ``python3 benches/levels.py conv_linear run.log``.

ls_flip and tgate_ron ran at commit 909443f at the first three crossings, and the mend does not
touch them. Their passives crossings ran at commit fd28232.

What the crossings showed
-------------------------

Before the mend the linear INL grew as the supply fell: 3.2 mV at tt and 3.3 V, 11.3 mV at tt
and 3.0 V, and 15.4 mV at ff, 85 C and 3.0 V on the schematic, each largest at codes 146 to 219,
where the line sat high against the endpoint fit. TM1 was not the cause: with vs raised from vdd
less 0.2 V to vdd less 0.05 V at tt and 3.0 V, the least T less S rose from 0.33 V to 0.48 V and
the INL stayed at 11.3 mV. TM2 ended the 28-clock window still in strong inversion, so a top
code, precharged only about 0.36 V above its level at 3.0 V, ended nearer cutoff than the rest
and the top of the transfer was compressed. TM2 and TMR at 8 um by 1 um end the window near
cutoff, and with vb at 0.80 V the top sits at 2.50 to 2.51 V at every corner at 3.0 V, 0.49 V
below vdd (note Linearity at the fast, hot, low-supply crossing).

Without the compression, every corner showed a bow of the other sign that the compression used
to cover, largest at slow_cold (9.0 mV at code 73) and 11.5 mV at ss with bcs passives. The
linear pedestal had been tuned against the compression, and once retuned it brings every
crossing to 7.9 mV or less.

Lowering R0 to 0.80 V kept TM1 saturated at every crossing (note TM1 headroom at the low
supply). The shifter and the line switch work at every crossing tried.

With wcs passives at ff the early codes of the linear transfer sit about 9 mV higher than with
fast_hot's own bcs passives (+7.9 mV at code 36 against -1.4 mV), still within the row. This
case sets the pedestal at 85 C (note Spill pedestal). ls_flip and tgate_ron contain no kit
resistor or MIM, so their passives crossings repeat the figures of the corner they come from.

Gamma conversion at the pairings
--------------------------------

The gamma staircase follows temperature but not the process, so attempt 4 also ran conv_gamma
at the pairings of process and temperature that the corners leave out, each at its corner's
supply and passives, and at ff, 85 C and 3.0 V. The worst error after endpoint correction, on
the extracted core (attempt 4's record file, doc/records/gamma_attempt_4.txt, commit beab680):

.. list-table::
   :header-rows: 1

   * - process
     - -20 C
     - 27 C
     - 85 C
   * - ss, 3.0 V, wcs passives
     - +9.1 mV (slow_cold)
     - +13.5 mV
     - +16.6 mV
   * - tt, 3.3 V
     - -6.7 mV
     - +8.1 mV (tt)
     - +10.8 mV
   * - ff, 3.6 V, bcs passives
     - -14.4 mV
     - -13.8 mV
     - -14.9 mV (fast_hot); -13.7 mV at 3.0 V

ss lies high through the middle and upper codes and ff low around code 109, by 22 mV between
them at code 109 and 85 C. Four pairings miss the gamma row's 12.5 mV as fast_hot does, and they
are listed with the row on signoff/pending. The spread is the limit of a staircase that follows
temperature alone (Gamma conversion attempts, Attempt 4). The passives crossings were not run
on the gamma staircase.

Table mode
----------

The table mode's coarse branch is the staircase mode's chain, so its crossing at ff, 85 C and
vdd 3.0 V, where TM1 and TM2 have the least headroom, is the project's row table_crossing and runs
in CI. Its pedestal was fitted at the three corners, and the table mode has not been run yet at
the pairings of process and temperature that they leave out, at the level shifter's crossing or
at the passives crossings; signoff/pending lists that as table_corners.
