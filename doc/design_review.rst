Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the requirements
and the plan. Findings 1 to 16 are theirs, cases S1 to S3 come from a second reading of the plan,
cases R1 to R5 come from the review of the revised plan after the first cut, cases B1 to B9 from a
review of the built design, T1 to T7 and K1 to K4 from the review of the table mode and its
trials, and G1 and G2 from the review of the mended chain's gamma rows (the last three tables). Each is given with the failing case, its severity, the fix or the reason for none, the run that covers it and
what that run measured. Unless a line says
otherwise, the figures come from ``signoff run signoff/khomet.toml`` on the schematic with
estimated wire loads, at commit 07d4e3b.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 18 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - measured now
   * - 1
     - CM:CO of 1:1 needs 3.6 V of stacked swing on T and S, more than the 3.0 V supply
     - high
     - CM:CO = 12:4 units of 0.5 pF
     - conv_linear, least T less S at code 255 over the ramp (t_minus_s_min_v), at least 0.12 V
     - 0.142 V at slow_cold, 0.372 V at tt, 0.586 V at fast_hot
   * - 2
     - a PMOS output stage cannot meter from T, which sits near 2 V
     - high
     - the sample moves to CO's bottom plate B, and T is restored to vs before the drive
     - conv_gamma, B before the drive at codes 0 and 255, inside 0.13 to 2.1 V
     - 0.109 to 1.790 V at slow_cold, 0.288 to 2.005 V at fast_hot; code 0 at slow_cold is 21 mV
       under the plan's 0.13 V but above ground. With TM2 and TMR at 8/1 and vb at 0.80 V
       (case B1), 0.093 to 1.747 V at slow_cold and 0.309 to 1.980 V at fast_hot, code 0 at
       slow_cold 37 mV under 0.13 V and still above ground (signoff sim conv_gamma at each
       corner, commit f71fea6)
   * - 3
     - TM1's body tied to S forward-biases its drain junction in hold and empties the sample
     - high
     - TM1's body is the grounded substrate
     - hold at fast_hot; the planted fault tm1_body_to_s, against LVS of the drawn core
     - held level moves 0.57 mV of line in 22 us (case R5, extracted core, signoff sim hold at
       commit 0ea58e2). In the drawn core TM1 sits in the grounded substrate and cannot be tied to S, so the
       fault (the body tied to S in th_inv's schematic) is caught by LVS; the benches simulate the
       extracted core, which the schematic slip does not reach. On the schematic the fault made
       the linear transfer bow by 228 mV at slow_cold (signoff sim on a patched copy, commit
       6d8ebf2)
   * - 4
     - a PMOS clamp switch cannot pass B0, 0.1 to 0.4 V
     - high
     - TBR is an NMOS switch on kc
     - conv_gamma, B0 at the end of reset (b0_v)
     - 0.201 V at slow_cold, 0.307 V at tt, 0.436 V at fast_hot; the comparison with a separate
       measurement of TMR's threshold is not run yet. After case B1, 0.175, 0.289 and 0.431 V
       (signoff sim conv_linear at each corner, commit 58efb48)
   * - 5
     - the clamp only sources current, so B creeps back after T stops, longer for early codes
     - medium
     - TBH, a per-column switch in series with the clamp, opens with kh
     - conv_linear, the held sample of code 0 as B's node charge from clock 1 to clock 257, in
       line millivolts (code0_charge_drift_mv), at most 1 mV; it stands in for the plan's run with
       the ramp extended by 2 us, which is not built
     - -0.28 mV at tt, -0.45 mV at slow_cold, +0.11 mV at fast_hot (signoff sim conv_linear at
       each corner, commit 6d8ebf2); over the same span B and T fall together by 12 mV at tt and
       22 mV at slow_cold, which the restore cancels. A planted fault with TBH on the wrong phase
       read 40.8 mV on the hold row on the schematic; once the core was drawn the slip could only
       be made at the core's kh_b port, which inverts TH too, and the hold bench's restore step
       then fails to measure, which is no catch, so that fault was withdrawn
   * - 6
     - kh overlapping kp1 shorts vdd to ground through TH and TP1
     - high
     - kh falls at 257.5 and kp1 rises at 292; every fighting pair is break-before-make by half a
       clock
     - logic bench, non-overlap of every pair on every clock of two lines and a reset
     - 0 failures
   * - 7
     - B grounded while the line switch is still closed pulls the line down
     - high
     - kg off at 291, kb on at 292, kd on through blanking so X stays pinned
     - logic bench; hold, line drift across the kb edge; planted fault kb_early against the logic
       bench
     - 0 failures; line drift 0.023 mV over 18 us at fast_hot, 0.027 mV at commit 6d8ebf2; the
       fault is caught in the sign-off's faults group (CI run of commit 9fe85a7); the count of
       36 failures from its first trial has no recorded run
   * - 8
     - level shifters power up in any state, and a weak pull-down may not flip at vddl 1.08 V
       against vdd 3.6 V
     - high
     - 4 um pull-downs against 0.5 um by 2 um loads; reset values open TP1, TP2, TB and the line
       switch; the counter restarts at 291
     - the project's rows ls_flip_slow_cold and ls_flip_crossing (ss, vdd 3.6 V, vddl 1.08 V,
       -20 C) hold the slower flip of the hold and phase shifters from the wrong state to the
       hold path's 24 ns; the conversion benches start from reset, and their operating point
       converges (note Operating point of the whole-circuit benches)
     - 2.51 ns at slow_cold and 2.22 ns at the crossing, both the phase shifter's (the hold
       shifter 1.88 and 1.69 ns), from signoff sim ls_flip at both, commit 6d8ebf2; the first
       cut's run also flipped at vddl 0.85 V
   * - 9
     - the 30 mV step does not fit the blanking, so the first codes carry a decaying error
     - high
     - the staircase rests on a pedestal during the spill and drops to R0 one clock before the ramp;
       the pedestal is 60 mV, not 20 mV (note Spill pedestal)
     - conv_linear, error of the early codes after the endpoint fit, at most 2 mV
     - 1.95 mV at tt, 5.93 mV at slow_cold, 3.96 mV at fast_hot (code 7) in the first cut; with
       R0 at 0.80 V and a pedestal of 49 mV rising 0.233 mV/K, 0.41, 1.32 and 0.42 mV (signoff sim
       conv_linear at each corner, commit faf45c6)
   * - 10
     - a spill that ends too close to ground stops following its time law
     - medium
     - R0 near 0.95 V and a long TM1; R0 is now 0.80 V (case R1), with S0 kept above 3 n Ut
     - conv_linear, S0 at slow_cold, at least 0.1 V
     - 0.227 V at slow_cold in the first cut; 0.108 V with R0 at 0.80 V (commit faf45c6)
   * - 11
     - TM1 leaves saturation at the fast corner, 85 C and 3.0 V
     - high
     - long TM1 and the 3:1 ratio, and R0 lowered to 0.80 V (case R1)
     - the project's row tm1_headroom, the figure of finding 1 at fast_hot with vdd 3.0 V
     - 0.039 V in the first cut, 0.270 V now (commit faf45c6); recorded with the other crossings
       (Crossings)
   * - 12
     - a minimum TR leaks more than the hold allows at code 255 and fast_hot
     - high
     - TR 1.2 um by 2 um; TM1 held well below its reverse threshold
     - hold at fast_hot, codes 0, 128 and 255
     - worst 0.63 mV of line in 22 us as B's node charge (case R5, commit 6d8ebf2); the plan's
       270 fA budget should read 270 pA
   * - 13
     - the gamma staircase's slope changes tenfold, so TM1's lag and creep give a floor near 115 mV
     - high
     - none in this architecture; both gamma rows stay binding and pending, and three recorded
       attempts aim at the term (Gamma conversion attempts)
     - conv_gamma at every corner
     - 116.2 mV at tt, 98.5 to 143.2 mV over the corners (attempt 1); 29.3, 25.7 and 38.6 mV at
       tt, slow_cold and fast_hot with the levelling drain (attempt 3, commit f34bf34), still
       pending after three recorded attempts. make lag at 5928cc3 and trials on copies (case B4):
       one staircase (160 mV, 2.2 V, 0.70 V) gave 11.8, 15.7 and 13.4 mV on the circuit before
       case B1, and 27.7 mV at ff, 85 C, 3.0 V (Gamma conversion attempts, Where the rows
       stand). Attempt 4, a staircase that follows temperature: 8.1, 9.1 and 14.9 mV (case G1)
   * - 14
     - TM2's gate charge couples the line step into B, with a voltage dependence
     - medium
     - CO of 2 pF against TM2's 8 um2 gate; X pinned while B is reset
     - conv_gamma, B before and after the drive at codes 0 and 255
     - +1.9 mV at code 0 and +11.4 mV at code 255 at tt; the difference is mostly gain, which the
       endpoint correction takes out
   * - 15
     - the logic takes about 5 uW of the 16 uW unless the code registers' clock is gated
     - medium
     - the code registers sit behind the kit's clock gate and load once a line
     - power at tt, analog from ngspice and logic from OpenSTA with the bench's activity
     - 9.79 uW per column, of which 3.80 uW is logic. With the logic taken from the routed
       netlist (case B5), 12.26 uW, of which 6.06 uW is logic (signoff sim power at tt, commit
       ea72992)
   * - 16
     - an absolute window around the plan's nominal lets a corner sit up to 60 mV from typical
     - medium
     - the threshold row is a goal on the distance from the typical corner's mid-code level
     - thresh at every process corner at nominal supply, and 20 mismatch samples at tt
     - 12.9 mV from typical (ss process), sigma 2.05 mV; after case B1, 5.19 mV from typical
       (signoff sim thresh at each corner, commit 58efb48) and sigma 2.37 mV over 20 samples
       (the same at tt, commit 58efb48)
   * - S1
     - after code 255, grounding B drags T 2 V low; a 50 kOhm TR does not recover in a 128 ns kb
       pulse, the floating B is lifted above B0 and the next line is off by hundreds of millivolts
     - high
     - kb lasts from 292 to 302 and kc starts at 303; TR is 1.2 um by 2 um; the conversion benches
       run a history line of codes 255 and 0 before the judged line (note Clamp reset after a high
       code)
     - the project's row line_history: code 0 after a line of 255 against code 0 after a line of 0,
       at most 2 mV, in conv_linear at every corner
     - 0.263 mV at tt, 0.253 mV at slow_cold, 0.270 mV at fast_hot
   * - S2
     - the linearity row can pass on schematics because no extracted core is planned
     - high
     - a core cell with both metering stages and the capacitor array, drawn by a KLayout script, with
       a configuration of kind analog that runs DRC, LVS and the linearity row on its extracted
       netlist at every corner
     - signoff/khomet_core.toml: DRC, LVS and conv_linear on the extracted core at every corner
       (Khomet core layout)
     - DRC clean and LVS match; 4.599, 13.645 and 10.010 mV at tt, slow_cold and fast_hot at
       commit c6c6d45, so slow_cold misses and is pending (note Linearity of the extracted core)
   * - S3
     - the plan never says when codes load, and the staircase source cannot tell clock 0
     - medium
     - codes load on the rising edge at clock 300, which also serves the first line after reset,
       and the registered output line_start is high during clock 0
     - logic bench: a code change takes effect only at the load edge, and line_start is checked on
       every line
     - 0 failures
   * - R1
     - TM1 runs out of headroom at ff, 85 C and 3.0 V, because T follows vs down while S does not
     - high
     - R0 lowered from 0.95 V to 0.80 V, and the linear span from 0.78 V to 0.74 V; S0 stays above
       3 n Ut at slow_cold (note TM1 headroom at the low supply)
     - the project's row tm1_headroom, least T less S of the code-255 column on fast_hot at
       vdd 3.0 V, at least 0.12 V; conv_linear prints s0_v at every corner
     - 0.270 V at the crossing (0.039 V in the first cut); S0 0.108 V at slow_cold (signoff sim
       conv_linear, commit faf45c6); the INL at the crossing was listed (Crossings) and is now the
       row linearity_low_supply (case B1): 2.27 mV with 0.254 V of headroom (signoff sim
       conv_linear at fast_hot and vdd 3.0 V, commit 58efb48)
   * - R2
     - one start state cannot serve both staircases, and the plan's law missed the linear one
     - high
     - each staircase has its own pedestal and temperature law; the 30 mV first step stays. The law
       needed moderate inversion, not a spill term (Gamma conversion attempts)
     - conv_linear and conv_gamma at every corner after each attempt
     - linear INL 3.2, 7.4 and 2.3 mV at tt, slow_cold and fast_hot with 49 mV rising 0.233 mV/K
       (commit faf45c6); gamma with 137 mV and the drain, attempt 3. make lag fits the law on both
       staircases at every corner: S within 0.8 to 1.1 mV in sample, conv_gamma within 1.3 to
       3.6 mV out of sample (commit 5928cc3, case B4)
   * - R3
     - a transistor drain on S breaks the threshold mismatch row
     - high
     - the drain is one CM unit (0.5 pF) whose bottom plate is on a shared drain ramp, so it
       matches like the MIM array
     - thresh with 20 mismatch samples at tt, with the drain unit in (its ramp is flat on the linear
       staircase that thresh uses)
     - sigma 2.05 mV over 20 samples (signoff sim thresh --corner tt, commit d36cbea); the drain
       ramp itself is not exercised by it, so the drain unit's mismatch enters only as a CM unit
   * - R4
     - the drain's size and temperature behaviour were wrong in the plan
     - medium
     - sized by the fitted law (a 1.1 V fall at 27 C on one unit, proportional to absolute
       temperature), with the gamma pedestal retuned to 137 mV. By the law refitted in case B4 the
       best drain is about 2.2 V at 27 C with a 160 mV pedestal and a 0.70 V span, not 1.1 V
     - conv_gamma at every corner
     - 29.3, 25.7 and 38.6 mV at tt, slow_cold and fast_hot (attempt 3, signoff sim at commit
       f34bf34); attempt 4 sized pedestal, drain and span at each temperature with the refitted
       law (case G1)
   * - R5
     - the hold bench watched T - B, which reads only part of a charge into B, and also reads a
       charge into T, which never reaches the line
     - low
     - the held figure is B's node charge over the 22 us pause, in line millivolts (below)
     - hold at fast_hot, held_drift_mv, the row hold_level
     - 0.63 mV (code 255; code 0 0.62 mV) in 22 us, where T - B moved 0.26 mV; B and T both rise
       about 25 mV, which the restore cancels (signoff sim hold at fast_hot, commit 6d8ebf2)

After the hold, T and B float joined by CO, and the restore sets B from B's node charge
Q_B = CO (B - T) + C_B B alone, where C_B is everything else on B. A charge into B therefore
moves the line by about dQ_B / (CO + C_B), while a charge into T moves T and B together and is
undone by the restore. The benches print Q_B / (CO + C_B) = B - alpha T, with
alpha = CO / (CO + C_B). We take alpha from the restore step of the code-255 column in the same
run: B floats between clock 257 and the drive, TR lifts T by about 2 V, and B follows by exactly
alpha of that (restore_alpha). It gives C_B / CO = 1.26 % at tt (about 25 fF on 2 pF), 1.12 %
at slow_cold and 1.44 % at fast_hot. That fits the circuit's own capacitances: 12 fF of
estimated wire, about 2 fF of TB and TBR drain, and the remaining 11 fF in TM2's 8 um2 gate,
which near threshold is well under its 37 fF of oxide. Code 0's smaller restore step once gave
1.19 % at tt, so C_B moves little with the level of B. That step came mostly from the kick of
the hold through S, and with T screened from S (case B7) it is under 0.1 V and of either sign,
so only the code-255 alpha is printed now. Once the core is extracted, the parasitic of CO's bottom
plate adds to C_B and enters alpha the same way.

Minor points from the review: vs is a quiet reference, and the benches give it 200 Ohm and 100 pF;
TR's on-resistance during the drive is part of the restore, and the conversion benches include it.

Review of the built design
--------------------------

A later review took the built design as a new user would, from a clean clone and the README,
and worked its cases against the runs. Its cases are B1 to B9.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 18 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - measured now
   * - B1
     - at ff, 85 C and vdd 3.0 V the linear INL was 12.89 mV on the extracted core (15.4 mV on
       the schematic); TM2 at 4/2 ended the drive window still in strong inversion, so the top
       codes, precharged only 0.36 V above their level, were compressed
     - high
     - TM2 and TMR 8/1 at the same gate area, vb 0.80 V, the linear pedestal retuned to 46 mV at
       27 C rising 0.285 mV/K (note Linearity at the fast, hot, low-supply crossing)
     - the project's row linearity_low_supply in signoff/khomet_core.toml (conv_linear at
       fast_hot and vdd 3.0 V), and conv_linear at every corner
     - 2.27 mV at the crossing, 2.43, 2.42 and 5.15 mV at tt, slow_cold and fast_hot; code 255
       at 2.501 to 2.507 V at 3.0 V, so 0.49 V of precharge margin; B0 0.150 V at slow_cold
       (signoff sim conv_linear, commit 58efb48)
   * - B2
     - the model's agreement compared only the sizes of the two worst errors, on conv_gamma's
       codes, so a model with the wrong sign or its worst at another code passed
     - medium
     - agreement is the largest difference at one code, on the model's own run of codes 0, 18,
       45, 91, 128, 157, 200 and 255 (note The error model's agreement)
     - model at every corner, row model_agreement; tests with a flipped sign and with the worst
       at another code
     - 1.98, 1.18 and 2.35 mV at tt, slow_cold and fast_hot, each at code 200 (signoff sim model,
       commit a4868f1, before case B1)
   * - B3
     - the circuit fault meant to move a figure of the model (tgate_pmos_narrow) failed no row of
       the model bench
     - medium
     - the project's row model_linear_inl, the model's linear INL over 256 codes held to the
       linearity limit, and the fault tgate_pmos_narrow_model against it
     - that fault at every corner in the sign-off
     - 1.90, 5.75 and 1.57 mV on the product, 17.15, 63.12 and 2.87 mV under the patch (signoff
       sim model, commit a4868f1)
   * - B4
     - the lag law behind the gamma rows could not be rerun, and its chain was fitted on the
       same conv_gamma codes that it was compared with
     - medium
     - make lag runs the law's one-column benches and both conversion benches at three corners
       (benches/lag.toml, outside CI), fits the law and prints its misfit in and out of sample
       and the best staircases (Gamma conversion attempts, The lag law)
     - make lag, recorded in doc/records/lag_law.txt
     - S within 0.8 to 1.1 mV in sample, conv_gamma within 1.3 to 3.6 mV out of sample (commit
       5928cc3). The refit does not bear out the first fit's floor for the drain: one staircase
       gave 11.8, 15.7 and 13.4 mV on copies, so gamma_conversion is no longer shown out of
       reach, while gamma_conversion_typical is. Rerun on the mended chain (commit 6e5b949),
       conv_gamma within 1.0 to 3.4 mV out of sample, and each corner's best staircase at 8.4 to
       10.2 mV by the law
   * - B5
     - the power row took the logic from the synthesised netlist, with no clock tree, wires or
       output loads, and did not meter the drain pin
     - medium
     - the logic's share comes from OpenSTA on the routed netlist of the stock flow with its
       parasitics and the level shifters' input loads; the drain pin's energy is metered
     - power at tt
     - 12.26 uW per column, of which 6.06 uW is logic and 0.03 uW the drain pin (signoff sim
       power, commit ea72992)
   * - B6
     - CI time: a fault reran conv_gamma at three corners, and thresh took about 100 s a sample
       for 21 samples
     - low
     - tgate_gates_swapped now swaps the gates inside the line switch and fails tgate_ron; thresh
       runs one line
     - the whole of .ci/run, timed
     - 15 min 44 s for the whole of .ci/run on 8 cores (CI run of commit 40eea94); thresh takes
       66 s a sample at tt (signoff sim thresh at tt, commit e03666b)
   * - B7
     - S and T shared 7.2 fF in the drawn core, so after a code-0 hold at fast_hot T reached
       3.676 V with vdd at 3.6 V (76 mV forward on TR's drain junction), and the table mode's
       coarse hold would kick B by up to 175 mV (case K2)
     - medium
     - a vss ring of TopMetal1 round CO, open only where T's trunk leaves (note Kick of the hold
       on T)
     - hold at fast_hot, and the extracted netlist
     - S to T 3.3 fF; T 3.529 V after the hold (signoff sim hold at fast_hot, commit 58efb48)
   * - B8
     - the shared drain pin, through its 1 kOhm source, let each hold move the other columns'
       lines (case K3)
     - medium
     - the pin is driven through 100 Ohm (note Crosstalk through the drain pin)
     - the project's row crosstalk: a code-146 line between neighbours at code 0 and at code 142,
       at tt
     - 0.16 mV, against 1.46 mV through 1 kOhm (signoff sim crosstalk at tt, commit e03666b and a
       copy of it)
   * - B9
     - the model's records of slow_cold and fast_hot named a dirty tree, the plots named a
       temporary folder, and several notes said a figure was run by hand
     - low
     - records rewritten by make model on a clean tree, the plots name the runs of their data,
       and the notes name what was run or say that a run is not recorded
     - make model and make plots
     - records and budget from make model at 7dd3eb7; transfer and INL plots name make model at
       7dd3eb7 and the CI run of commit 40eea94, the settling plot a rerun of that CI run's deck

Review of the table mode
------------------------

The table mode (gamma by table on a segmented charge-summing conversion) was reviewed before it
was built, and two trials at tt on the eight-column deck checked parts of it (cases K1 to K4).
Its first cut is now built, and the figures below come from the CI run (.ci/run on a clean
clone) of commit 167d407 unless a line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 18 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - measured now
   * - T1
     - the clamp opened at the coarse hold, so the fine branch's charge never reached B
     - high
     - the coarse branch holds first, the fine branch last, and TBH follows kh_f
     - conv_table, codes 36, 109, 146 and 219, whose f exceeds their c
     - errors of 0.30, 4.62, 3.40 and 0.28 mV at tt, none below -1.7 mV at any corner; the
       41 mV shortfall of code 109 is gone
   * - T2
     - a release order that follows the code froze a different droop into B at each coarse
       boundary
     - high
     - sequential branches, coarse over clocks 0 to 95 and fine over 128 to 255
     - conv_table, the step from gamma code 52 to 53 (row table_monotonic)
     - 4.39, 1.67 and 6.41 mV at tt, slow_cold and fast_hot, 6.27 mV at 3.0 V
   * - T3
     - a diode shared by the eight clamps makes a line depend on its neighbours' codes
     - high
     - none that keeps one diode; each column keeps its TMR and only vb is shared
     - none needed while TMR stays per column, as it is
     - no run
   * - T4
     - the table mode's budget left out the ff, 85 C, 3.0 V crossing
     - high
     - the crossing is mended first (case B1) and conv_table keeps it as a row
     - table_crossing, conv_table at fast_hot and vdd 3.0 V
     - 10.33 mV against 12.5 mV (the worst of conv_table's eight codes); T less S at least
       0.142 V
   * - T5
     - conv_table and conv_fine would push CI past 30 minutes
     - low
     - conv_fine is a recorded make target, not built yet, and CI time was won back (case B6)
     - the whole of .ci/run, timed
     - 26 min 25 s on 8 cores (15 min 44 s before the table mode); conv_table runs at the three
       corners and the crossing, and the flow now takes about 4.5 min, twice in CI
   * - T6
     - a fixed pedestal cannot meet a 0.25 LSB10 start-transient budget
     - low
     - ramp_f has a 32-step lead-in; the coarse branch has a 5-step lead-in and a pedestal that
       follows temperature (note Start of the coarse branch)
     - conv_table's first codes of each branch: codes 0, 36 and 52 (c = 0, f = 0, 14 and 31) for
       the fine branch, 53 (c = 1) for the coarse one; conv_fine later
     - fine branch within 0.85 mV of the line at every corner; the coarse branch's first step
       (code 53) is 1.88, -0.27 and 3.40 mV off at tt, slow_cold and fast_hot, above the
       0.5 LSB10 (0.8 mV) budget at tt and fast_hot
   * - T7
     - staircase mode fired kh_f at clock 7
     - low
     - in staircase mode kh_f fires with kh
     - conv_gamma and conv_linear with the fine branch in place
     - gamma error 8.03, 9.09 and 14.80 mV (8.12, 9.08 and 14.86 mV without the fine branch, CI
       run of 40eea94); linear INL 2.50, 2.49 and 5.23 mV (2.48, 2.44 and 5.22 mV)
   * - K1
     - the coarse branch's INL is its start state (-65 mV of bow with the linear pedestal)
     - high
     - a 5-step coarse lead-in while TR holds T, and a pedestal that follows temperature
     - conv_table at every corner, codes 36, 52, 53 and 109
     - worst errors 4.62, 1.61 and 8.04 mV (the worst of conv_table's eight codes), the bow of
       the coarse start at codes 109 and 146;
       the development runs are in note Start of the coarse branch
   * - K2
     - the coarse hold's kick can lift B above the clamp's level and lose fine charge
     - high
     - 36 clocks between the last coarse and the first fine hold, and T screened from S
     - table_kick_margin, conv_table at every corner and the crossing
     - 57.9, 38.2 and 84.6 mV at tt, slow_cold and fast_hot, 90.3 mV at 3.0 V (at least 10 mV)
   * - K3
     - the shared drain pin couples holds between columns
     - medium
     - the pin's source is 100 Ohm (case B8), and it rests at 0 V in the table mode
     - the row crosstalk in the staircase mode; conv_table with two neighbour code sets later
     - 0.166 mV at tt
   * - K4
     - the fine full scale depends on S_F's capacitance
     - medium
     - the fine step is the coarse step times C_S / (32 C_SF), from the fine_step bench
     - fine_step at three corners; conv_fine at three corners later
     - ratio 0.3758, 0.3757 and 0.3759 (signoff sim of fine_step before the table mode was
       committed); conv_fine not built

Review of the mended chain's gamma rows
---------------------------------------

Two staircases of the refitted lag law were run on copies of the mended chain before this review
(Gamma conversion attempts, Where the rows stand). The review withdrew gamma_conversion's
out-of-reach entry and asked for a fourth attempt and for record files behind the typical row's.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 22 18 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - measured now
   * - G1
     - the refitted law put each corner's own staircase under 12.5 mV, so the row at every corner
       was not shown out of reach, and a staircase fitted to the three corners could hide a
       process dependence
     - high
     - attempt 4: one staircase whose pedestal, drain and span follow temperature through
       resistors with their own tc1 and tc2, chosen by the law before it ran, at each
       temperature over the three processes (Gamma conversion attempts, Attempt 4)
     - conv_gamma at the three corners in the sign-off, and outside it at the six pairings of
       process and temperature and at ff, 85 C and 3.0 V (doc/records/gamma_attempt_4.txt)
     - 8.1, 9.1 and 14.9 mV at tt, slow_cold and fast_hot, 6.7 to 16.6 mV at the pairings and
       13.7 mV at the low-supply crossing (attempt 4's record, commit beab680). fast_hot still
       misses, by the spread between processes at one temperature, which a staircase that
       follows temperature cannot take out
   * - G2
     - the out-of-reach entries named no record file, so neither gamma row's record stood
     - medium
     - scripts/gamma_record.py reruns conv_gamma at the three corners from each attempt's own
       commit into doc/records/gamma_attempt_1.txt to gamma_attempt_3.txt, which the locked
       gamma_conversion_typical names, and writes attempt 4's record the same way
     - the whole sign-off
     - the sign-off notes gamma_conversion_typical as unmet and recorded as out of reach, naming
       the three files, and lists it open with 8.117 mV at tt (CI run of commit 40eea94)
