Spill pedestal
==============

The plan put the staircase on a pedestal of about 20 mV during the spill, so that TM1 would
start the ramp with the lag it has while tracking. With 20 mV the first codes carried a
decaying error: the linear transfer bowed by 62 mV at the typical corner, largest near code 64,
and code 1 sat 4.8 mV above the endpoint line.

Cause
-----

At code 0 S sat about 25 mV behind the law it follows later in the ramp (75 mV on T), and it
caught up over some tens of codes. The lag relaxes with a time constant of CM times Ut over the
tracking current, about 11 codes, so a start that is off by tens of millivolts shows over the
first quarter of the ramp. A simple estimate from the spill's time law predicts a much smaller
offset, and of the other sign, so the size of the offset is not explained yet; the pedestal is
set by measurement.

Fix
---

The pedestal was swept at the typical corner, and 60 mV gave the flattest transfer (within
4 mV at codes 0 to 255). The staircase now rests 60 mV above R0 during the spill
(``Staircase.pedestal`` in ``khomet/stimuli.py``).

The best pedestal moves with temperature, because the lag is a multiple of n Ut. At 60 mV the
same sweep gave -14.8 mV at code 32 at ss, 3.0 V and -20 C, and +19.5 mV at code 64 at ff,
3.6 V and 85 C. In the whole circuit, with the 0.78 V span, the linear transfer was within
4.2 mV at tt, 12.3 mV at slow_cold and 11.1 mV at fast_hot (``signoff run`` at commit 07d4e3b).

Temperature
-----------

The pedestal is a staircase input, so we let it follow temperature. The bench feeds it as a
current into a 100 Ohm resistor whose tc1 sets the law, in series with the staircase source.
A pedestal proportional to absolute temperature was tried first. After R0 was lowered to
0.80 V (note TM1 headroom at the low supply), 48 mV at 27 C scaled that way gave 4.1 mV at tt
and 6.6 mV at slow_cold, but 9.8 mV at fast_hot, where the first codes still sat high. The
lag grows faster than absolute temperature, because I0 rises with it too, so the linear
staircase then used 49 mV at 27 C rising 0.233 mV/K (tc1 = 4.76e-3/K, 38 mV at -20 C and 63 mV
at 85 C). The gamma staircase has its own pedestal and law.

.. list-table::
   :header-rows: 1

   * - linear staircase (0.74 V span)
     - tt
     - slow_cold
     - fast_hot
   * - 48 mV, proportional to absolute temperature
     - 4.1 mV
     - 6.6 mV
     - 9.8 mV
   * - 49 mV, rising 0.233 mV/K
     - 3.2 mV
     - 7.4 mV
     - 2.3 mV

The first row is from the decks that signoff wrote for conv_linear at tt and slow_cold at commit
909443f, with their staircase include replaced by the 48 mV pedestal and 0.74 V span of commit
c246c19 and run with ngspice, and from ``signoff sim signoff/khomet.toml conv_linear --corner
fast_hot`` at commit c246c19. The second row is ``signoff sim signoff/khomet.toml conv_linear``
at each corner at commit faf45c6. At slow_cold the largest error was then at the top codes (+7.4 mV
at code 219), which the pedestal does not reach.

That top-code error was TM2's compression at the low supply. Once TM2 and TMR went to 8/1
(note Linearity at the fast, hot, low-supply crossing), the transfer bowed the other way at
every corner, with codes 7 to 219 below the endpoint line, most at -20 C. A smaller pedestal
leaves S a little further behind at the ramp's start, which lowers code 0 and the codes just
after it against the rest, so the law was retuned on the extracted core. Near the optimum each
millivolt of pedestal moves code 36 by about 1.3 mV and code 146 by about 0.8 mV at every
corner. At 85 C the passives
decide: 60.1 mV gave fast_hot 3.0 mV but its wcs crossing 11.2 mV (first codes high), while
62.5 mV gave 5.1 and 7.9 mV. The linear staircase now uses 46 mV at 27 C rising 0.285 mV/K
(tc1 = 6.2e-3/K, 32.6 mV at -20 C and 62.5 mV at 85 C).

.. list-table::
   :header-rows: 1

   * - linear staircase, TM2 and TMR 8/1, extracted core
     - tt
     - slow_cold
     - fast_hot
   * - 49 mV, rising 0.233 mV/K
     - 4.93 mV
     - 9.02 mV
     - 5.14 mV
   * - 44 mV, rising 0.27 mV/K
     - 4.77 mV
     - 1.63 mV
     - 2.74 mV
   * - 45 mV, rising 0.26 mV/K
     - 3.38 mV
     - 2.55 mV
     - 3.03 mV
   * - 46 mV, rising 0.285 mV/K
     - 2.43 mV
     - 2.42 mV
     - 5.15 mV

Each row is ``signoff sim signoff/khomet_core.toml conv_linear`` at the corner: the first at
commit f71fea6, the second on a copy of commit 4cbfe55 with khomet/stimuli.py changed to that law
and the stimuli rewritten by ``make stimuli``, the third at commit b679843 and the last at
commit 58efb48. The wcs figures are the fast_hot deck of commits b679843 and 58efb48 run with
wcs passives, as described in Crossings.

Runs
----

The 20 mV case and the pedestal sweep (62 mV of bow, 4.8 mV at code 1, S 25 mV behind at code 0,
the flattest transfer at 60 mV, and -14.8 and +19.5 mV at the corners) come from a one-column
development deck with ideal phase sources and the same core blocks, run with ngspice outside
signoff on codes 0 to 255 in 11 to 15 points, with a 0.72 V span for the 20 mV case and 0.76 V
for the corner sweep. That deck was not kept and its runs are not recorded, so these figures
cannot be rerun as they stand. conv_linear carries the check on the whole circuit, and the lag
law's one-column benches run the linear staircase with the 60 mV pedestal and with none at every
corner (Gamma conversion attempts, The lag law).
