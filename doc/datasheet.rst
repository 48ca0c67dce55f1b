Khomet datasheet
================

Khomet is an 8-bit gamma DAC for each of eight columns of a microdisplay data-line driver, in IHP
SG13G2 with sg13_hv MOS and cap_cmim. A shared 256-step staircase rises once a line. Each column
holds it by charge metering at the step that its pixel code selects, and a PMOS charge-metering
follower puts that level on a 10 pF data line through 2 kOhm. There is no operational amplifier,
and no quiescent current while vdd and vddl are both up. Power goes into charging the metering
capacitors and the line once a line, the level shifters' edges and the controller's clock; the
power row below gives it for one column at a 50 kHz line rate, logic included.

In each column the NMOS TM1, gate on the staircase, meters charge from T into CM, so S follows
the staircase one threshold lower and T falls by three times the rise of S (CM:CO is 12:4 units
of 0.5 pF). At the step that matches the code, TH lifts S to vdd and cuts TM1 off with almost no
channel charge. The held step is carried to the bottom plate B of CO when T is restored to vs.
The PMOS TM2, gate on B, then meters the precharged line down until it nears cutoff one threshold
above B. B was clamped before the ramp by the diode-connected TMR from vb, which matches TM2, so
the two thresholds cancel. In the table mode (mode pin high) the controller takes the gamma curve
from a table of 10-bit codes instead, and each column meters a linear coarse staircase and a fine
one from the same T (Table mode, below). The design is described in Khomet design, and the drawn
core in Khomet core layout.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - pin
     - range
     - use
   * - vdd
     - 3.0 to 3.6 V
     - analog supply
   * - vddl
     - 1.08 to 1.32 V
     - logic supply, up whenever vdd is. With vddl at 0 V the level shifters' output stages draw
       current from vdd
   * - vss
     - 0 V
     - ground
   * - ramp
     - 0.79 to 1.64 V
     - shared staircase, R0 = 0.80 V, first step 30 mV, and a pedestal during the spill; the
       pedestal and span follow temperature (Khomet design, Staircase). In the table mode the
       coarse staircase, with five lead-in steps from 0.803 V (Khomet design, Table mode)
   * - ramp_f
     - 0 V, or 0.80 to 1.36 V
     - the table mode's fine staircase, 64 steps of 8.69 mV every 4 clocks from clock 0; 0 V in
       the staircase mode
   * - drain
     - 0 to 2.17 V at -20 C, 2.46 V at 27 C, 2.73 V at 85 C
     - levelling drain ramp for the gamma staircase, 0 V for the linear one and the table mode;
       shared by the eight columns, so its source must be 100 Ohm or less (note Crosstalk through
       the drain pin)
   * - vs
     - vdd less 0.2 V
     - quiet reset level of T
   * - vb
     - 0.8 V
     - clamp reference of B
   * - clk
     - 15.625 MHz
     - line clock, 312 clocks a line
   * - rst_n
     - vddl logic
     - reset, low active
   * - mode
     - vddl logic
     - low for the staircase mode and high for the table mode, taken at clock 300 for the next line
   * - code[63:0]
     - vddl logic
     - column i takes code[8i+7:8i], loaded at clock 300 + i for the next line
   * - line_start
     - vddl logic
     - high during clock 0, for the staircase source
   * - line0 to line7
     - 0.8 to 2.6 V
     - data lines, 10 pF through 2 kOhm each

Timing of one line
------------------

A line is 312 clocks (19.968 us), counted from the first step of the staircase. "At c" is the
rising edge that starts clock c, and c.5 the falling edge inside it.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - clocks
     - phase
     - what happens
   * - 0 to 255
     - ramp
     - the staircase rises one step a clock while TM1 meters S up behind it
   * - code.5
     - hold
     - kh of the column: TH lifts S, TBH opens B's clamp
   * - 258
     - restore
     - TR brings T back to vs, and B rises by the held step
   * - 259 to 291
     - drive window
     - the line switch is closed; TP2 precharges X and the line from 259.5 to 262.5, and TM2
       meters them down from 263
   * - 292 to 294
     - spill reset
     - TP1 grounds S, then S spills onto the pedestal until the ramp
   * - 292 to 302, 303 to 257
     - clamp
     - TB grounds B, then TBR clamps B to vb through TMR until the clamp opens
   * - 292 to 311
     - pedestal
     - the staircase rests on its pedestal, and falls to R0 at 311

The held level lasts until the next drive window closes, at most 22 us. The settling of the eight
lines in their window at tt is below (scripts/plots.py, from a rerun with ngspice of the conv_gamma
deck that the CI run of commit 40eea94 wrote at tt).

.. image:: images/settling.png

Rows
----

Every row of the specification, and the project's own rows from line_history on, with its figure
at each corner. In signoff/khomet.toml the core (th_inv, cap_array, ref_gen and out_pmos) is
simulated as its extracted layout, capacitance only, and the level shifters and the line switch
as schematics with estimated wire loads. signoff labels such rows "schematic". Only
signoff/khomet_core.toml, which simulates the extracted core alone, labels its row "layout". The
model rows come from the Python error model, whose block benches run on the same netlists.

.. rows table, generated by scripts/datasheet_tables.py; do not edit by hand

The figures and statuses below are from the CI run (.ci/run on a clean clone) of commit 167d407.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Netlist
     - Status
   * - gamma_conversion
     - at most 12.5 mV
     - 8.029 mV
     - 9.093 mV
     - 14.80 mV
     - schematic
     - missed on the schematic; pending: 8.0 mV at tt, 9.1 mV at slow_cold, 14.8 mV at fast_hot with attempt 4's staircase, whose pedestal, drain and span follow temperature
   * - gamma_conversion_typical
     - at most 6.25 mV
     - 8.029 mV
     -
     -
     - schematic
     - missed on the schematic; pending: 8.0 mV against 6.25 mV at tt with attempt 4's staircase
   * - swing
     - at least 1.6 V
     - 1.673 V
     - 1.702 V
     - 1.664 V
     - schematic
     - met on the schematic
   * - linearity
     - at most 12.5 mV
     - 2.502 mV
     - 2.488 mV
     - 5.227 mV
     - schematic
     - met on the schematic
   * - hold_level
     - at most 3 mV
     -
     -
     - 0.5728 mV
     - schematic
     - met on the schematic
   * - hold_line
     - at most 3 mV
     -
     -
     - 0.03940 mV
     - schematic
     - met on the schematic
   * - threshold_typical
     - at least 0 V
     - 1.674 V at temp 27, vdd 3.3, vddl 1.2
     -
     -
     - schematic
     - met on the schematic (stretch)
   * - threshold_highest
     - at most 3.6 V
     - 1.674 V at temp 27, vdd 3.3, vddl 1.2
     - 1.669 V at temp 27, vdd 3.3, vddl 1.2
     - 1.677 V at temp 27, vdd 3.3, vddl 1.2
     - schematic
     - met on the schematic (stretch)
   * - threshold_lowest
     - at least 0 V
     - 1.674 V at temp 27, vdd 3.3, vddl 1.2
     - 1.669 V at temp 27, vdd 3.3, vddl 1.2
     - 1.677 V at temp 27, vdd 3.3, vddl 1.2
     - schematic
     - met on the schematic (stretch)
   * - threshold_mismatch
     - at most 0.008 V
     - 0.001724 V, sigma of 20 samples
     -
     -
     - schematic
     - met on the schematic
   * - power
     - at most 16 uW
     - 13.94 uW
     -
     -
     - schematic
     - met on the schematic
   * - model_agreement
     - at most 3 mV
     - 1.638 mV
     - 1.691 mV
     - 2.068 mV
     - schematic
     - met on the schematic
   * - model_inl
     - at most 3.1 mV
     - 7.572 mV
     - 8.452 mV
     - 16.91 mV
     - schematic
     - missed on the schematic (stretch)
   * - model_dnl
     - at most 0.25 LSB
     - 0.09070 LSB
     - 0.07290 LSB
     - 0.1224 LSB
     - schematic
     - met on the schematic (stretch)
   * - logic_bench
     - at most 0
     - 0
     -
     -
     - configured
     - met
   * - logic_reset
     - at most 0
     - 0
     -
     -
     - configured
     - met
   * - flow_routed
     - at most 0
     - 0
     -
     -
     - configured
     - met
   * - flow_setup_slow
     - at least 0 ns
     - 17.42 ns
     -
     -
     - configured
     - met
   * - flow_hold_slow
     - at least 0 ns
     - 0.4059 ns
     -
     -
     - configured
     - met
   * - flow_setup_fast
     - at least 0 ns
     - 18.45 ns
     -
     -
     - configured
     - met
   * - flow_hold_fast
     - at least 0 ns
     - 0.1637 ns
     -
     -
     - configured
     - met
   * - line_history
     - at most 2 mV
     - 0.2290 mV
     - 0.3700 mV
     - 0.1510 mV
     - schematic
     - met on the schematic
   * - tm1_headroom
     - at least 0.12 V
     -
     -
     - 0.2618 V at vdd 3.0
     - schematic
     - met on the schematic
   * - crosstalk
     - at most 0.5 mV
     - 0.1656 mV
     -
     -
     - schematic
     - met on the schematic
   * - table_conversion_typical
     - at most 6.25 mV
     - 4.618 mV
     -
     -
     - schematic
     - met on the schematic
   * - table_conversion
     - at most 12.5 mV
     - 4.618 mV
     - 1.611 mV
     - 8.038 mV
     - schematic
     - met on the schematic
   * - table_crossing
     - at most 12.5 mV
     -
     -
     - 10.33 mV at vdd 3.0
     - schematic
     - met on the schematic
   * - table_monotonic
     - at least 0 mV
     - 4.390 mV
     - 1.672 mV
     - 6.414 mV
     - schematic
     - met on the schematic
   * - table_kick_margin
     - at least 10 mV
     - 57.92 mV
     - 38.23 mV
     - 84.64 mV
     - schematic
     - met on the schematic
   * - ls_flip_slow_cold
     - at most 24 ns
     -
     - 2.505 ns
     -
     - schematic
     - met on the schematic
   * - ls_flip_crossing
     - at most 24 ns
     -
     - 2.224 ns at vdd 3.6, vddl 1.08
     -
     - schematic
     - met on the schematic
   * - tgate_ron
     - at most 2850 Ohm
     - 970.7 Ohm
     - 1353 Ohm
     - 761.8 Ohm
     - schematic
     - met on the schematic
   * - tgate_leakage
     - at most 1700 pA
     -
     -
     - 24.18 pA
     - schematic
     - met on the schematic
   * - linearity_mismatch
     - at most 12.5 mV
     - 3.764 to 10.08 mV over 5 samples
     -
     -
     - schematic
     - met on the schematic
   * - model_linear_inl
     - at most 12.5 mV
     - 3.637 mV
     - 3.675 mV
     - 6.638 mV
     - schematic
     - met on the schematic
   * - linearity (khomet_core)
     - at most 12.5 mV
     - 2.502 mV
     - 2.488 mV
     - 5.227 mV
     - layout
     - met
   * - linearity_low_supply (khomet_core)
     - at most 12.5 mV
     -
     -
     - 2.351 mV at vdd 3.0
     - layout
     - met

.. end of rows table

In that run khomet_core ended SIGNOFF PASS, with DRC clean, LVS matched, its two faults caught and
the crossing row linearity_low_supply met, and khomet ended SIGNOFF OPEN with only the two gamma
rows of the staircase mode open, its four faults caught and the threshold compensation goal at
5.01 mV from the typical mid-code level (limit 30 mV). The whole of .ci/run took 26 min 25 s on
8 cores.

Power
-----

At tt the power bench gives 13.94 uW per column in the staircase mode. Of that, 7.03 uW is an
eighth of what the supplies, vs, vb, the staircase and the drain pin deliver to the eight columns
over one line, and 6.92 uW an eighth of the controller's power, which now carries the gamma table,
the 10-bit registers and the fine hold flip-flops (note Power of the table mode's logic). The controller's share comes from OpenSTA on the routed netlist of the stock
flow, with its extracted parasitics, a line of activity from the power testbench and, as output
loads, the level shifters' inputs (14.4 fF) with 16 fF of wire for a shared phase and 32 fF for
a column's holds. OpenSTA puts 47 % of it in the flip-flops and 37 % in the clock tree. The drain
pin is counted only for the energy it draws (0.13 uW with attempt 4's 2.46 V drain at 27 C),
because over a line it hands back more than it draws. The table mode's power was not measured;
it meters CMF and draws no drain ramp, and its logic adds the fine holds' clock. Run: the CI run
of commit 167d407.

Gamma rows
----------

Both gamma rows miss, and they stay on signoff/pending as unmet with their figures. TM1 meters in
weak inversion, so S lags the staircase by an amount that follows the staircase's local slope.
On the linear staircase that lag is a constant and the linearity row is met with room to spare.
On the gamma-2.2 staircase the slope changes more than tenfold across the codes, so the lag
changes with the code and bends the transfer. The size of the devices does not enter.

Four attempts are recorded in Gamma conversion attempts, each with the run that measured it and
a record file in doc/records: the first cut (116 to 143 mV), a pedestal that follows temperature
(about half of that, but the swing row failed), a levelling drain (25 to 39 mV), and the
staircase that is kept, whose pedestal, drain and span each follow temperature through their own
tc1 and tc2. The lag law chose that staircase at -20, 27 and 85 C over all three processes at
each temperature. It gives 8.1, 9.1 and 14.9 mV at tt, slow_cold and fast_hot (attempt 4's
record, commit beab680), so gamma_conversion misses at fast_hot alone among the corners. What is
left is the spread between processes at one temperature, which a staircase that follows
temperature cannot take out: ss lands high and ff low, and four of the six pairings that the
corners leave out miss as well, by up to 16.6 mV for ss at 85 C (Crossings). The typical row's
6.25 mV is below the law's best at tt (8.2 mV over every code, make lag at 13fef25), and the
locked limits record it as out of reach.
The table mode, which converts on a linear staircase where the lag is an offset and takes its
gamma from a table, meets the specification's gamma limits in its own rows (Table mode, below).

Table mode
----------

In the table mode the controller maps each code through a gamma table to a 10-bit code
n = 32c + f, and the column meters c coarse steps and f fine steps (Khomet design, Table mode).
conv_table converts gamma codes 0, 36, 52, 53, 109, 146, 219 and 255 in eight columns on one line
and compares the lines with the gamma-2.2 levels after endpoint correction, so the figure holds
the table's rounding (half a 10-bit step, 0.8 mV) as well as the conversion's error. The table
resolves 233 distinct levels of the 256, because codes 0 to 16 fall on n of 2 or less.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - fast_hot
     - fast_hot, 3.0 V
   * - worst line error of conv_table's eight codes, mV (code)
     - 4.62 (109)
     - 1.61 (146)
     - 8.04 (109)
     - 10.33 (146)
   * - swing, V
     - 1.668
     - 1.653
     - 1.675
     - 1.659
   * - step from code 52 (n = 31) to 53 (n = 32), mV
     - 4.39
     - 1.67
     - 6.41
     - 6.27
   * - B's least margin below the clamp's fine-current level after a coarse hold, mV
     - 57.9
     - 38.2
     - 84.6
     - 90.3
   * - least T less S before the last coarse hold, V
     - 0.521
     - 0.300
     - 0.734
     - 0.142
   * - least T less S_F, V
     - 0.878
     - 0.665
     - 1.078
     - 0.485

Run: the CI run of commit 167d407, transistors, core extracted, the fine branch and the level
shifters as schematics. The error is a bow of the coarse branch with its largest values at c = 4
to 9 (codes 109 and 146), left by TM1's start into the coarse staircase (note Start of the coarse
branch). Other codes of the coarse bow (c = 4 to 9) were not converted. The fine branch's codes at
c = 0 (codes 36 and 52, f = 14 and 31) lie within 0.85 mV of the line at every corner. The ideal
step from code 52 to 53 is one 10-bit step, 1.6 mV, and the coarse bow makes it up to four times
that at the hot end.

The staircase mode's rows were run with the fine branch in place. Its gamma and linear figures
moved by less than 0.1 mV at tt, and the threshold's mid-code level by 4 mV. linearity_mismatch's
worst sample went from 5.50 to 10.08 mV (sample 3, code 219), still within its 12.5 mV. A rerun
of the five samples on a copy of commit 167d407 with TBH and THF driven by kh's shifter instead of
kh_f's (the same devices, so the same draws) gave 10.09 mV in sample 3 again, so the second
shifter's timing is not the cause. The fine branch's devices take their own draws, so each sample
gives the other devices other draws than before; which device moves code 219's column in sample 3
has not been found yet.

Error budget
------------

The error model (Error model) takes every parameter from block benches at each corner: TM1's
sweep, the spill, the array's capacitances, the clamp, and a chain bench from the held charge to
the line. It is compared code by code with its own transistor run of eight gamma codes that,
apart from the endpoints, conv_gamma does not use. Its figures are
estimates where they say so: ngspice has no periodic noise analysis and its devices are silent
in transient, so the noise figure comes from .noise at each sampling node.

.. budget table, generated by scripts/model_records.py; do not edit by hand

The budget below comes from signoff sim signoff/khomet.toml model, run by make model at 6a84627. Each term is its worst share, in mV, of the line error after endpoint correction over all 256 codes.

.. list-table::
   :header-rows: 1
   :widths: 50 14 12 12 12

   * - term
     - staircase
     - tt
     - slow_cold
     - fast_hot
   * - TM1's lag, with the drain (body effect and DIBL included)
     - gamma
     - 8.6
     - 10.2
     - -13.5
   * - of which the body effect
     - gamma
     - -3.8
     - -4.4
     - -3.5
   * - of which drain-induced barrier lowering
     - gamma
     - 0.2
     - 0.2
     - 0.2
   * - hold and restore: CO over CO + C_B, switch injection
     - gamma
     - 1.3
     - 1.1
     - 1.7
   * - the clamp's level at the hold
     - gamma
     - -4.0
     - -3.7
     - -4.7
   * - TM2's gate coupling and leakage at B in the window
     - gamma
     - -0.7
     - -0.7
     - -0.9
   * - TM2's threshold and metering lag
     - gamma
     - 1.7
     - 3.2
     - 0.9
   * - the model's total
     - gamma
     - 7.5
     - 8.4
     - -17.0
   * - TM1's lag, with the drain (body effect and DIBL included)
     - linear
     - -4.9
     - -6.2
     - -6.9
   * - of which the body effect
     - linear
     - -7.4
     - -7.6
     - -7.1
   * - of which drain-induced barrier lowering
     - linear
     - 0.2
     - 0.2
     - 0.2
   * - hold and restore: CO over CO + C_B, switch injection
     - linear
     - 1.2
     - 1.0
     - 1.7
   * - the clamp's level at the hold
     - linear
     - -2.0
     - -1.5
     - -2.9
   * - TM2's gate coupling and leakage at B in the window
     - linear
     - -0.7
     - -0.6
     - -0.9
   * - TM2's threshold and metering lag
     - linear
     - 1.6
     - 2.8
     - 0.9
   * - the model's total
     - linear
     - -3.7
     - -3.7
     - -6.7
   * - switch offsets, TR on T
     - both
     - 51
     - 39
     - 66
   * - switch offsets, TH and TBH on B
     - both
     - -26
     - -21
     - -32

.. list-table::
   :header-rows: 1
   :widths: 50 14 12 12 12

   * - figure
     - unit
     - tt
     - slow_cold
     - fast_hot
   * - agreement with its own transistor run, code by code
     - mV
     - 1.78
     - 1.86
     - 2.13
   * - transistors' worst gamma error, 8 codes
     - mV
     - 8.93
     - 8.42
     - 13.92
   * - model's worst gamma error, same 8 codes
     - mV
     - 7.15
     - 6.93
     - 15.53
   * - model's gamma INL, 256 codes
     - mV
     - 7.53
     - 8.42
     - 16.95
   * - model's gamma DNL, 256 codes
     - LSB
     - 0.09
     - 0.07
     - 0.12
   * - model's linear INL, 256 codes
     - mV
     - 3.68
     - 3.72
     - 6.67
   * - line noise, estimate from .noise
     - uV rms
     - 68.71
     - 61.33
     - 77.64
   * - line sigma at mid-code, 12 columns of one run
     - mV
     - 2.61
     - 2.44
     - 2.69

.. end of budget table

The terms of the chain (restore, clamp, coupling and output) are given less their straight-line
gain, which endpoint correction removes, so the terms add up to the total. Offsets that are the
same for every code, such as the switches' injection, vanish in endpoint correction and are
listed as the step they make on their node, in mV. The stage gain from the capacitor array is a
straight line and gives no term.

The transfer at each corner, and the INL and DNL over 256 codes from the model with the
transistor points of the sign-off run on them (scripts/plots.py, from doc/records and the run
named above the rows table):

.. image:: images/transfer.png

.. image:: images/inl_dnl.png

Layout
------

The drawn core of one column, both metering stages and their common-centroid capacitor array
(layout/picture.py from build/layout/core.gds):

.. image:: images/core_layout.png
