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

The figures are from the circuit of commit f71fea6: TM2 and TMR 8 um by 1 um, vb 0.80 V and T
screened from S in the layout (notes Linearity at the fast, hot, low-supply crossing and Kick of
the hold on T). Every conversion runs on the extracted core.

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
     - 9.02 mV
     - 2.24 mV
     - 8.88 mV
     - LIN_FF_WCS
     - LIN_SS_BCS
   * - conv_linear
     - code 255 (top level)
     - 2.497 V
     - 2.501 V
     - 2.505 V
     - TOP_FF_WCS
     - TOP_SS_BCS
   * - conv_linear
     - least T less S (at least 0.12 V)
     - 0.392 V
     - 0.254 V
     - 0.986 V
     - TS_FF_WCS
     - TS_SS_BCS
   * - thresh
     - mid-code level
     - THRESH_SC
     - THRESH_FF30
     - THRESH_SS36
     - THRESH_FF_WCS
     - THRESH_SS_BCS
   * - ls_flip
     - hold shifter's flip from the wrong state
     - 1.88 ns
     - 1.92 ns
     - 1.69 ns
     - LS_FF_WCS
     - LS_SS_BCS
   * - tgate_ron
     - worst on-resistance
     - 1353 Ohm
     - 988 Ohm
     - 1011 Ohm
     - TG_FF_WCS
     - TG_SS_BCS

At ff, 85 C and vdd 3.0 V the circuit before the mend gave 15.41 mV on the schematic (commit
faf45c6) and 12.89 mV on the extracted core (commit 28882b4), with code 255 at 2.643 V. The
crossing is now kept as the row linearity_low_supply of signoff/khomet_core.toml.

The linear staircase is the one of commit faf45c6 (49 mV pedestal at 27 C rising 0.233 mV/K,
0.74 V span, R0 0.80 V). Runs:

- ss 3.0 V -20 C is the slow_cold corner: ``signoff sim signoff/khomet_core.toml conv_linear
  --corner slow_cold`` at commit f71fea6.
- ff 3.0 V 85 C: ``signoff sim signoff/khomet_core.toml conv_linear --corner fast_hot --at
  vdd=3.0`` at commit f71fea6.
- ss 3.6 V -20 C: ``signoff sim signoff/khomet.toml conv_linear --corner slow_cold --at
  vdd=3.6`` at commit fd28232, whose circuit is that of f71fea6. The two configurations write
  the same conversion deck, and at tt both gave 4.926 mV.
- thresh: its rows fix 3.3 V, 27 C and 1.2 V, so ``--at`` cannot reach a crossing. The decks
  that ``signoff sim signoff/khomet.toml thresh --corner slow_cold`` and ``--corner fast_hot``
  wrote at commit fd28232 (run.sp) were copied and run with ``ngspice -b run.sp`` beside
  signoff's own .spiceinit, after their ``.temp``, ``vdd`` and ``vddl`` parameters were set to
  the crossing's (-20 C, 3.0 or 3.6 V, 1.08 V from the slow_cold deck; 85 C, 3.0 or 3.6 V,
  1.32 V from the fast_hot deck).
- The passives crossings: the run.sp decks of fast_hot and slow_cold that signoff wrote for
  conv_linear (khomet_core, commit f71fea6), thresh, ls_flip and tgate_ron (khomet, commit
  fd28232) were copied and run with ``ngspice -b run.sp`` after the res, cap and hbt libraries
  were swapped to wcs (fast_hot, at 3.6 V and 85 C) and to bcs (slow_cold, at 3.0 V and -20 C),
  and for thresh after the temperature and supplies were set as above. conv_linear's figures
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
cutoff, and with vb at 0.80 V the top sits at 2.50 V at every corner at 3.0 V, 0.5 V below vdd
(note Linearity at the fast, hot, low-supply crossing).

Without the compression, every corner now shows a bow of the other sign that the compression
used to cover, largest at slow_cold (9.0 mV at code 73). It stays within the row at every
crossing tried, with the least room at ss and -20 C for either supply.

Lowering R0 to 0.80 V kept TM1 saturated at every crossing (note TM1 headroom at the low
supply). The shifter and the line switch work at every crossing tried.

PASSIVES_TEXT
