Gamma conversion attempts
=========================

The gamma rows ask for every line within 12.5 mV of the gamma-2.2 staircase after endpoint gain
and offset correction at every corner, and within 6.25 mV at the typical corner alone. The plan's
review predicted a floor near 115 mV at the typical corner (finding 13): TM1 meters in weak
inversion, so its lag follows the local slope of the staircase, and the gamma staircase's slope
changes more than tenfold across the codes. Its first 40 codes are nearly flat, so after the
30 mV first step S keeps creeping for microseconds. The term does not depend on device sizes.

Each attempt below says what the circuit was and what conv_gamma measured. Three recorded
attempts are owed before a row can be called out of reach. Each attempt also has a record file,
doc/records/gamma_attempt_1.txt to gamma_attempt_4.txt, with conv_gamma's levels and errors at
every code it converts. ``scripts/gamma_record.py`` writes it by rerunning conv_gamma in a
worktree of the attempt's own commit, one ``signoff sim`` a case, for example::

   python3 scripts/gamma_record.py 07d4e3b "gamma_conversion, attempt 1: first cut" \
       doc/records/gamma_attempt_1.txt

The reruns of attempts 1 to 3 gave the figures of their sections below to the last digit
quoted. The locked gamma_conversion_typical names the first three files.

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

The lag law
-----------

Attempts 2 and 3 were chosen with a lag law fitted on transistor runs (``khomet/lag.py``). S
follows the pinch-off level P(g) = (g - VT)/n + b (g - VT)^2 of TM1's gate g, less Ut q, where q
is TM1's drive in thermal voltages. TM1's current, in units of CM Ut per clock, is
i_s ln^2(1 + exp(q/2)). Charging CM lowers q by that current each clock, a gate step raises q by
its step in P over Ut, and a drain on S raises q by its own current. In weak inversion the
current is i_s exp(q), so its inverse grows one unit a clock and this is the plan's law.

The first form of the law lacked the specific current i_s. TM1 runs at an inversion
coefficient near 2 on the linear staircase and at code 0, so it is in moderate inversion where
the plan's law assumed weak inversion. With i_s in the law, the start state needs no fitted
term: the spill starts from S = 0 on the pedestal, runs 17 clocks, drops off the pedestal and
waits one clock, all under the same law. The law also carries the body effect (b).

Two more pieces take the law to the bench's figures. The line follows the held charge with a
gain and a bow, c f (1 - f) at the line fraction f, which come from the path through CO, B and
TM2. T falls by a ratio times the charge metered since the ramp's start, and also droops with B,
because the one-way clamp lets B sit lower the more current TM1 meters (a few tens of millivolts
for each e-fold of it). At the ff, 85 C, 3.0 V crossing T starts 0.6 V lower, with vs, and the
least T - S of the code-255 column there is TM1's headroom, which the drain spends. The drain
ramp drives one of CM's twelve units, so the law takes a twelfth of its amplitude as the drain's
fall in volts on S.

Fitting and runs
~~~~~~~~~~~~~~~~

``make lag`` reruns the whole analysis outside CI. It simulates four one-column benches
(benches/lag_*.sp, one column at code 255 from reset to the end of the ramp) and conv_linear and
conv_gamma at tt, slow_cold and fast_hot and, since attempt 4, at the six pairings of process and
temperature that the corners leave out, and lag_gamma once more at the crossing, all through
``signoff sim`` on benches/lag.toml. That configuration includes the sign-off configuration and
adds the four benches. It is not in signoff/, so CI's ``signoff run`` never reads it.
``scripts/lag_law.py`` then fits and prints. Each corner's fit uses these runs:

.. list-table::
   :header-rows: 1

   * - run
     - staircase
     - used for
   * - lag_linear_60
     - linear, 0.78 V span, 60 mV pedestal
     - the law (S at the falling edge of every clock), the headroom (T at the same edges)
   * - lag_linear_0
     - linear, 0.78 V span, no pedestal
     - the same
   * - lag_gamma_60
     - gamma, 0.78 V span, 60 mV pedestal
     - the same
   * - conv_linear
     - the linear staircase of the sign-off
     - the chain's gain and bow, on its seven codes
   * - lag_gamma
     - the gamma staircase of the sign-off (attempt 3's until attempt 4)
     - held out: S and least T - S
   * - conv_gamma
     - the same
     - held out: line errors at its eight codes and the swing
   * - lag_gamma at vdd 3.0 V, conv_linear at vdd 3.0 V
     - as above, fast_hot at the crossing
     - held out: least T - S at the crossing

The first three staircases are those of the first cut with R0 = 0.80 V, the pedestals following
absolute temperature from their 27 C values. ``make lag`` ran at commit 5928cc3 in about
19 minutes, two simulations side by side, and the tables below are taken from its printout.
doc/records/lag_law.txt holds the printout of its latest run, at commit 13fef25 on attempt 4's
staircase, which took 22 minutes with eight simulations side by side (Attempt 4, below).

.. list-table:: Fitted law
   :header-rows: 1

   * - corner
     - VT
     - n
     - b
     - i_s
     - chain gain
     - chain bow
     - T's ratio
     - clamp droop
   * - tt
     - 0.553 V
     - 1.310
     - 0.017 /V
     - 0.0720
     - 2.830
     - 33.8 mV
     - 2.976
     - 59.6 mV
   * - slow_cold
     - 0.629 V
     - 1.314
     - 0.017 /V
     - 0.0541
     - 2.817
     - 46.7 mV
     - 2.979
     - 53.5 mV
   * - fast_hot
     - 0.462 V
     - 1.307
     - 0.016 /V
     - 0.0916
     - 2.827
     - 34.5 mV
     - 2.972
     - 67.7 mV

The misfit on the runs each piece was fitted on is given apart from the misfit on runs that it
never saw. The held-out conv_gamma is the figure the rows judge, and the law with the chain from
conv_linear lands within 1.3 to 3.6 mV of it.

.. list-table:: Misfit, in sample and out of sample
   :header-rows: 1

   * - corner
     - in sample: S of the fitted runs
     - in sample: conv_linear's line errors
     - in sample: least T - S of the fitted runs
     - out of sample: S of lag_gamma
     - out of sample: conv_gamma's line errors
     - out of sample: conv_gamma's worst, law and bench
     - out of sample: least T - S of lag_gamma, law and bench
   * - tt
     - 1.0 mV
     - 1.4 mV
     - 4.6 mV
     - 1.3 mV
     - 1.7 mV
     - -29.9 and -30.2 mV (code 146)
     - 0.594 and 0.592 V
   * - slow_cold
     - 1.1 mV
     - 3.8 mV
     - 5.0 mV
     - 1.4 mV
     - 3.6 mV
     - +27.6 and +25.4 mV (code 36)
     - 0.361 and 0.358 V
   * - fast_hot
     - 0.8 mV
     - 1.6 mV
     - 4.7 mV
     - 1.9 mV
     - 1.3 mV
     - -39.7 and -38.6 mV (code 146)
     - 0.820 and 0.818 V

At the crossing, out of sample, S of lag_gamma lies within 2.6 mV of the law, and the least
T - S is 0.220 V by the law against 0.224 V on the bench for lag_gamma, and 0.273 V against
0.278 V for conv_linear. T itself misses by up to 43 mV somewhere in the fitted runs, but the
least T - S, which falls at the end of the ramp and is what the search holds, is within 5 mV in
sample and 5 mV out of sample. The swing is within 11 mV of conv_gamma's at every corner.

The first fit
~~~~~~~~~~~~~

Attempts 2 and 3 below were chosen with a first fit of the same law, made on the same three
staircases in one-column development decks at commit 6fac986, from signoff's conv_gamma run
folders. Those decks were not kept and their runs are not recorded, so the first fit's figures
quoted in the attempts cannot be rerun. It gave the same VT at every corner, and n, b and i_s
within 0.002, 0.001 /V and 0.001 of the table above, with the largest misfit of S between 0.93
and 1.05 mV. Its chain bow was fitted on conv_gamma's eight codes, the same codes it was then
compared with, so that agreement was partly in sample. How it estimated TM1's headroom is not
recorded.

Attempt 2: gamma pedestal
-------------------------

The circuit of attempt 1 with R0 = 0.80 V and a spill pedestal that follows absolute
temperature. Only the gamma staircase's pedestal changed, from 60 to 102 mV at 27 C. The first
fit of the law put the lowest worst error over the three corners there, because a higher
pedestal starts the ramp with more lag and so flattens the creep over the first 40 codes. A
longer spill acts through the same start state and was not needed. The first fit predicted
51.7 mV (code 36) at tt, 51.5 mV (code 36) at slow_cold and 52.9 mV (code 182) at fast_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - worst error
     - at code
     - swing
   * - tt
     - +48.6 mV
     - 36
     - 1.558 V
   * - slow_cold
     - +48.1 mV
     - 36
     - 1.555 V
   * - fast_hot
     - -51.7 mV
     - 182
     - 1.542 V

The error fell by half, but the swing row failed at every corner. The pedestal raises the
level S spills to, so less charge is metered over the ramp (note Gamma pedestal and swing).
This circuit is therefore not kept.

Run: ``signoff sim signoff/khomet.toml conv_gamma --corner tt`` (and ``slow_cold``,
``fast_hot``) at commit 022422f, schematic with estimated wire loads.

Attempt 3: levelling drain
--------------------------

One of CM's 12 units has its bottom plate on a shared drain pin instead of vss. The drain rests
at its amplitude, falls linearly to 0 V over the 256 steps and rises again during kp1, while
TP1 holds S, so the charge it pulls from S during the ramp comes from T through TM1. The
amplitude is a staircase input that follows absolute temperature like the pedestal, and it is
zero for the linear staircase. The benches drive the pin from a current into 1 kOhm, which is
also its source impedance. The drain keeps TM1's current from falling to the creep current on
the flat codes and adds a term linear in code to the sample, which offsets part of the lag's
curvature. Its charge also widens the swing without raising S, so it buys back the swing that
the pedestal cost.

The first fit of the law chose the amplitude (1.1 V at 27 C), the gamma pedestal (137 mV at
27 C) and the gamma span (0.76 V) together, to keep the swing above 1.62 V and TM1's headroom at
ff, 85 C and 3.0 V above 0.15 V. By that fit a larger drain lowered the figure only slightly
(28 mV was its best at any amplitude) and cost that headroom. It predicted 28.1 mV (code 36) at
tt, 28.1 mV (code 36) at slow_cold and 25.8 mV (code 36) at fast_hot on the bench's codes. The
refitted law disagrees on the larger drains (Where the rows stand).

.. list-table::
   :header-rows: 1

   * - corner
     - worst error
     - at code
     - swing
   * - tt
     - -29.3 mV
     - 146
     - 1.691 V
   * - slow_cold
     - +25.7 mV
     - 36
     - 1.659 V
   * - fast_hot
     - -38.6 mV
     - 146
     - 1.707 V

At tt and slow_cold every code lay within 3.4 mV of the first fit. At fast_hot the transistors
bowed about 12 mV further negative through the middle codes than the first fit, which it did not
carry; at fast_hot without the drain (attempt 2) it was within 1.2 mV. The refitted law, with its
chain from conv_linear, gives this circuit's conv_gamma within 1.3 to 3.6 mV at every corner
(The lag law).

Run: ``signoff sim signoff/khomet.toml conv_gamma --corner tt`` (and ``slow_cold``,
``fast_hot``) at commit f34bf34, schematic with estimated wire loads.

The drain costs TM1 headroom on the gamma staircase only. At ff, 85 C and 3.0 V the least T - S
of the code-255 column is 0.215 V (the first fit's estimate was 0.198 V), and the gamma error
there is 28.9 mV with a swing of 1.659 V (``signoff sim signoff/khomet.toml conv_gamma --corner
fast_hot --at vdd=3.0``, commit f34bf34). The linear staircase keeps its drain pin at 0 V, and
conv_linear gives an INL of 4.16 mV at tt with a swing of 1.682 V, and 0.330 V of headroom at tt
and 3.0 V (``signoff sim signoff/khomet.toml conv_linear --corner tt``, commit f34bf34). With the
drain pin in and the linear staircase's own pedestal law, conv_linear gives 7.40 mV at slow_cold,
against 7.38 mV before the drain was merged, and thresh with 20 mismatch samples at tt gives a
sigma of 2.05 mV (``signoff sim signoff/khomet.toml conv_linear --corner slow_cold`` and ``thresh
--corner tt``, commit d36cbea, schematic). The whole sign-off run of both configurations gives
the rest (README).

Where the rows stand
--------------------

Attempt 3 is the circuit kept. With the core drawn and simulated extracted, the whole sign-off
gives 30.2, 25.4 and 38.6 mV at tt, slow_cold and fast_hot, with a swing of 1.621 V or more
(``signoff run signoff/khomet.toml`` in ``.ci/run`` from a clean clone of commit 8028cb4). Both
gamma rows miss after three recorded attempts, so they stay on signoff/pending as unmet with
these figures.

The refitted law does not bear out the first fit's floor for the drain. ``make lag`` (commit
5928cc3) searches the gamma staircase's pedestal, drain and span, each design holding the swing
row at the corners it is judged at and a least T - S of 0.12 V at the crossing. The grid steps
the pedestal by 20 mV up to 300 mV, the drain by 0.2 V up to 3 V and the span by 40 mV from 0.56
to 0.92 V, and then halves each step around the best point. No pedestal alone gets below 46.8 mV
at any corner (54.3 mV for one pedestal at every corner). A higher pedestal with twice the drain
and a shorter span does much better than attempt 3: 12.7, 18.2 and 15.6 mV at tt, slow_cold and
fast_hot for one design (160 mV, 2.2 V and 0.70 V), and 12.3, 8.4 and 9.6 mV for each corner's
own design.

Two of these designs were tried on copies of the project, with conv_gamma's staircase changed
and everything else as in the sign-off:

.. list-table:: Trials of the law's designs
   :header-rows: 1

   * - design at 27 C (pedestal, drain, span)
     - corner
     - law
     - bench
     - swing, law and bench
   * - 160 mV, 2.2 V, 0.70 V
     - tt
     - +12.7 mV (code 36)
     - +11.8 mV (code 36)
     - 1.736 and 1.718 V
   * - the same
     - slow_cold
     - +18.2 mV (code 36)
     - +15.7 mV (code 36)
     - 1.681 and 1.664 V
   * - the same
     - fast_hot
     - -15.6 mV (code 109)
     - -13.4 mV (code 109)
     - 1.782 and 1.764 V
   * - 180 mV, 2.4 V, 0.66 V (slow_cold's own)
     - slow_cold
     - +8.4 mV (code 36)
     - -12.1 mV (code 109)
     - 1.605 and 1.593 V
   * - 160 mV, 2.2 V, 0.64 V (fast_hot's own)
     - fast_hot
     - +9.6 mV (code 219)
     - +10.4 mV (code 36)
     - 1.660 and 1.647 V

At the ff, 85 C, 3.0 V crossing the first design leaves TM1 0.160 V of headroom (0.148 V by the
law), and its gamma error there is 27.7 mV with a swing of 1.709 V, about attempt 3's 28.9 mV,
because TM2's precharge margin limits the top codes at 3.0 V (Crossings).

Runs: ``signoff sim signoff/khomet.toml conv_gamma --corner CORNER --samples 0 -j 1``, and
``--corner fast_hot --at vdd=3.0`` for the first design, on copies of commit a32b34d with
``GAMMA`` in khomet/stimuli.py set to the design and the stimuli written again by
``python3 -m khomet.stimuli benches/stimuli``, core extracted.

So the typical row stays out of reach: the law's best at tt alone is 12.3 mV and the trial gave
11.8 mV, against 6.25 mV. The row at every corner is not shown out of reach by this analysis.
One design came within 3.2 mV of its 12.5 mV, and designs tuned to a corner gave 10.4 mV at
fast_hot and 12.1 mV at slow_cold, the second with a swing below the swing row. A staircase whose
pedestal, drain and span follow temperature might meet it at the three corners, but no such
staircase has been built or run, and at the crossing the one design tried gave 27.7 mV. The
sign-off keeps attempt 3's staircase. The charge-summing branch, which meters one large step a
bit where the lag is constant, avoids the slope lag altogether.

The law on the mended chain
---------------------------

The low-supply mend (TM2 and TMR at 8/1, vb at 0.80 V, note Linearity at the fast, hot,
low-supply crossing) changed the chain from the held charge to the line, and attempt 3's gamma
staircase then gave 35.7, 29.6 and 43.7 mV at tt, slow_cold and fast_hot (CI run of commit
9fe85a7). ``make lag`` was run again on that circuit; its printout names commit 6e5b949, whose
circuits and benches are those of the CI run. That printout is doc/records/lag_law.txt as
committed in eb1547a; the file now holds attempt 4's run, which gives the same three corners'
laws to the digits printed. TM1's
law came out as before (VT, n, b and i_s within 1 % at each corner), and the chain's bow,
fitted on conv_linear, fell from 34 to 47 mV to 7 to 11 mV, because the top codes are no longer
compressed.

.. list-table:: Rerun of make lag on the mended chain
   :header-rows: 1

   * - corner
     - out of sample: conv_gamma's line errors
     - conv_gamma's worst, law and bench
     - best pedestal and drain for the corner
     - one design for every corner (160 mV, 2.2 V, 0.68 V)
   * - tt
     - 2.1 mV
     - -35.7 and -35.7 mV (code 146)
     - 10.2 mV (180 mV, 2.7 V, 0.60 V)
     - 12.9 mV
   * - slow_cold
     - 3.4 mV
     - -28.7 mV (code 182) and -29.6 mV (code 146)
     - 8.4 mV (180 mV, 2.6 V, 0.66 V)
     - 18.1 mV
   * - fast_hot
     - 1.0 mV
     - -44.6 and -43.7 mV (code 146)
     - 9.6 mV (160 mV, 2.3 V, 0.66 V)
     - 16.0 mV

The conclusions stand on the mended chain. The typical row stays out of reach, since the law's
best at tt alone is 10.2 mV against 6.25 mV. The row at every corner is not shown out of reach:
each corner's own staircase is below 12.5 mV by the law, and one staircase for all three is at
12.9 to 18.1 mV. None of these staircases has been run on the mended chain yet.

Attempt 4: staircase following temperature
------------------------------------------

The chain of the sign-off (TM2 and TMR at 8/1, vb at 0.80 V, core extracted) with a gamma
staircase whose pedestal, drain and span each follow temperature through its own resistor. Each
is a current into 100 Ohm with its own tc1 and tc2, the pedestal and span in series with the
staircase source and the drain as its pin's source (Khomet design, Staircase). Attempt 3's
staircase had its pedestal and drain proportional to absolute temperature and a fixed span.

The staircase can follow temperature but not the process, so the law had to serve every process
at each temperature. ``make lag`` now fits it at the six pairings of process and temperature
that the corners leave out as well as at the corners: tt at -20 and 85 C (tt_cold, tt_hot), ss
at 27 and 85 C (slow_room, slow_hot, at 3.0 V with wcs passives) and ff at -20 and 27 C
(fast_cold, fast_room, at 3.6 V with bcs passives). At every one of them it fits S within 0.8 to
1.1 mV in sample and conv_gamma's line errors within 1.0 to 4.5 mV out of sample. The search also
gained two bounds that the first cut of it lacked (note Staircase search bounds): the swing may
not pass 1.75 V, because code 0 lands near 0.84 V and TM2's precharge needs the line's top
0.4 V under vdd at 3.0 V, and TM1 keeps 0.12 V of headroom with vdd at 3.0 V at every corner
judged, not only at the ff, 85 C, 3.0 V crossing. The grid is now halved four times about its
best point, because the optimum is narrow.

At each of -20, 27 and 85 C the law chose, before any run, the pedestal, drain and span with the
least worst error over every code at the three processes there. It held a swing of at least
1.62 V, 20 mV over the row, because the law reads conv_gamma's swing 11 to 16 mV above the
transistors. A simplex search then refined each design on values rounded to 0.1 mV, 1 mV and
0.1 mV. tc1 and tc2 pass through the three designs:

.. list-table:: Attempt 4's staircase
   :header-rows: 1

   * - temperature
     - pedestal
     - drain
     - span
     - the law's worst over every code there
   * - -20 C
     - 145.1 mV
     - 2.172 V
     - 0.6786 V
     - 12.3 mV (slow_cold, code 35)
   * - 27 C
     - 167.5 mV
     - 2.462 V
     - 0.6464 V
     - 13.2 mV (slow_room, code 38)
   * - 85 C
     - 196.3 mV
     - 2.727 V
     - 0.6365 V
     - 15.4 mV (fast_hot, code 108, and slow_hot, code 41)
   * - tc1
     - 2.89868e-3 /K
     - 2.21505e-3 /K
     - -7.03657e-4 /K
     -
   * - tc2
     - 1.13467e-6 /K^2
     - -6.19414e-6 /K^2
     - 7.57922e-6 /K^2
     -

From -20 to 85 C absolute temperature rises 1.41 times, the pedestal 1.35 times and the drain
1.26 times, and the span falls by 6 %. At 85 C the drain rests at 2.73 V, so its source must come within
0.27 V of a 3.0 V supply.

.. list-table:: Attempt 4, law and transistors on conv_gamma's codes
   :header-rows: 1

   * - case
     - law
     - transistors
     - swing
   * - tt (27 C, 3.3 V)
     - +9.8 mV (code 36)
     - +8.1 mV (code 219)
     - 1.680 V
   * - slow_cold (ss, -20 C, 3.0 V)
     - +12.2 mV (code 36)
     - +9.1 mV (code 36)
     - 1.709 V
   * - fast_hot (ff, 85 C, 3.6 V)
     - -15.4 mV (code 109)
     - -14.9 mV (code 109)
     - 1.672 V
   * - tt at -20 C
     - +9.4 mV (code 36)
     - -6.7 mV (code 109)
     - 1.723 V
   * - tt at 85 C
     - +11.3 mV (code 36)
     - +10.8 mV (code 36)
     - 1.670 V
   * - ss at 27 C
     - +13.2 mV (code 36)
     - +13.5 mV (code 182)
     - 1.668 V
   * - ss at 85 C
     - +15.3 mV (code 36)
     - +16.6 mV (code 182)
     - 1.660 V
   * - ff at -20 C
     - -11.9 mV (code 109)
     - -14.4 mV (code 109)
     - 1.731 V
   * - ff at 27 C
     - -12.9 mV (code 109)
     - -13.8 mV (code 109)
     - 1.685 V
   * - ff at 85 C and 3.0 V
     - not fitted
     - -13.7 mV (code 109)
     - 1.661 V

The transistors lie within 4.5 mV of the law at every case that it was fitted for, and it was
fitted on none of these runs. tt and slow_cold now meet the row's 12.5 mV, and fast_hot misses it by 2.4 mV, so
gamma_conversion stays unmet. The typical row's 6.25 mV is missed by 1.9 mV at tt.

What is left is the spread between processes at one temperature. ss lands high through the
middle and upper codes and ff low around code 109, and at 85 C the two differ by 22 mV at code
109. A staircase that follows temperature moves them together, so the law's best over the three
processes at 85 C is 15.4 mV. A staircase fitted to the three corners alone would hide this: at
each temperature the law's best design for the corner there gives 7.3 mV at slow_cold, 8.0 mV at
tt and 8.8 mV at fast_hot over every code, but 21.8 mV for ff at -20 C, 17.9 mV for ff at 27 C
and 20.9 mV for ss at 85 C. That staircase was therefore not built.

The law's figures come from ``make lag`` at commit 13fef25, kept in doc/records/lag_law.txt.
The first search of this kind ran on the same fitted runs from an uncommitted tree and chose the
same staircase to the last digit. The transistors' figures come from attempt 4's record file,
``scripts/gamma_record.py beab680`` with the cases tt, slow_cold, fast_hot, tt at -20 and 85 C,
slow_cold at 27 and 85 C, fast_hot at -20 and 27 C, and fast_hot at vdd 3.0 V, each ``signoff
sim signoff/khomet.toml conv_gamma`` on the extracted core.

Where the rows stand after attempt 4
------------------------------------

Attempt 4 is the circuit kept, because it lowers every corner's figure by 20 to 29 mV against
attempt 3. gamma_conversion misses at fast_hot and stays on signoff/pending with its figures, as
do the pairings where conv_gamma passes 12.5 mV (Crossings). gamma_conversion_typical stays out
of reach with the three locked record files: the law's best at tt alone is 8.2 mV over every
code, above its 6.25 mV. With a staircase that follows only temperature the row at every corner
is bounded by the spread between processes, and the law puts that bound at 15.4 mV at 85 C. The
table mode takes its gamma from a table and converts on a linear staircase, where the lag is an
offset at every process, and it is the next route.
