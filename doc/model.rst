Error model
===========

The error model (khomet/model.py) gives the line level of all 256 codes of either staircase at one
corner, term by term, from block benches run at that corner. It exists because a transistor run of
all 256 codes is far too long for CI. The command bench model (benches/model.py) runs the block
benches through signoff's header and netlist, builds the model, and compares it with its own
transistor run of eight gamma codes (0, 18, 45, 91, 128, 157, 200 and 255). Apart from the
endpoints, which the endpoint correction needs, none of them is a conv_gamma code, because the
model's form was developed against conv_gamma's codes. Nothing in the model is fitted to that run.

The chain of terms
------------------

A code's line level is computed in four steps, one function each.

1. TM1's lag (``held_source``). S follows the pinch-off P(g) of the gate, less Ut q, where q is
   TM1's drive in thermal voltages. Each step of the staircase raises q by its step in P over Ut,
   and metering lowers q at the rate of TM1's current, counted in C_S Ut a clock. In weak
   inversion that current is a constant times exp(q), so 1/exp(q) grows one unit a clock and each
   step multiplies it by exp(-step/(n Ut)), which is the plan's lag law. The drain sinks a
   constant current from S, and q then settles where TM1's current equals it, from either side.
   The body effect is the curvature of P(g), and drain-induced barrier lowering lowers P by a
   fixed share of T's fall.
2. The start state (``start_state``). The spill bench gives S's rise over the last clock on the
   pedestal, which fixes q there without TM1's threshold. The pedestal's fall and one clock at
   rest then give q at the ramp's start.
3. The charge (``t_drop``). T falls by the charge metered into C_S and the drain unit, over C_T.
4. The chain to the line (``restore``, ``clamp_track``, ``coupling``, ``output``). B after the
   restore, B's move while TM2 meters, and the line above B at the end of the window are cubic
   splines of T's fall through the chain bench's columns. B's level at the hold also reaches the
   line, with the weight (1 - alpha) + alpha C_T'/C_T, where alpha is CO/(CO + C_B) and C_T' is
   T's own capacitance, because B and T move together while T floats. That level follows TM1's
   current: the clamp carries it, and the model tracks B from its level at the ramp's start.

Block benches
-------------

The benches take their cells from signoff's netlist. The core cell (th_inv, cap_array, ref_gen and
out_pmos as drawn) has a layout in signoff/khomet.toml, so every deck that places the core, or the
channel and khomet levels built on it, simulates the extracted core, capacitance only. A deck
that places th_inv, cap_array, ref_gen or out_pmos on its own gets that block's schematic, and the
line switch and the level shifters are always schematics.

.. list-table::
   :header-rows: 1
   :widths: 16 30 18 36

   * - deck
     - what it runs
     - netlist
     - what the model takes
   * - tm1.sp
     - th_inv's TM1, gate from 0.2 to 2.2 V and S from 0 to 1.2 V, T at vs and at vdd less 1.9 V
     - th_inv schematic
     - P(g) at 10 nA, the current against q at each S from 0.2 to 0.9 V, less the leakage into S
       that the lowest gate shows, and DIBL
   * - spill.sp
     - the core on both staircases, from clock 290 to a few steps into the ramp, with the
       controller's phases
     - extracted core
     - S's rise over the last pedestal clock, and B at the ramp's start
   * - caps.sp
     - the core at 1 MHz, one node driven at a time
     - extracted core
     - C_S, the drain unit, C_T, CO and C_B
   * - clamp.sp
     - ref_gen with the clamp closed, B swept
     - ref_gen schematic
     - the clamp's current against B
   * - chain.sp
     - twelve cores with the line switch and the line, each metering one step of its own
       size, then hold, restore and the drive window
     - extracted core, tgate schematic
     - B after the restore, B at the end of the window and the line, against T's fall
   * - mismatch.sp
     - chain.sp with every column at code 128 of the linear staircase and the kit's mismatch models
     - extracted core, tgate schematic
     - the line's sigma over twelve columns
   * - noise.sp
     - .noise without KLU at S while TM1 meters at 100 nA, across CO while TR is on, and at the
       line while TM2 meters at its current at the end of chain.sp's drive window (the middle
       column's drop across the line's 2 kOhm), each from 10 kHz up
     - th_inv, cap_array, ref_gen, out_pmos and tgate schematics
     - the line's noise, an estimate
   * - conversion.sp
     - eight columns on the gamma staircase, one line, the controller in d_cosim
     - extracted core, ls and tgate schematics
     - the transistors' line levels, for agreement only

Figures
-------

The model and the transistor run are both corrected to their own endpoints (codes 0 and 255),
and agreement_mv is the largest difference between the two errors at any one of the run's codes.
It bounds the specification's comparison of the worst errors, and it also fails a model whose
error has the wrong sign or its worst at another code, which a comparison of sizes alone would
pass. The bench prints the code where the largest difference sits (agreement_code), each code's
error in the model, in the transistors and their difference, and the difference in size of the
two worst errors (worst_gap_mv). It also prints the model's gamma INL and DNL over 256 codes,
its linear INL (linear_inl_mv, a project row held to the specification's linearity limit, which
the fault tgate_pmos_narrow must fail), the noise estimate (noise_uv) and the mismatch sigma
(mismatch_sigma_mv). ``make model`` runs it at the three corners and writes the 256-code records
of both staircases and the budgets to doc/records, and the budget table to the datasheet.

The agreement at each corner, from ``signoff sim signoff/khomet.toml model --corner CORNER`` at
commit a4868f1. The difference is the model's error less the transistors', in mV.

.. list-table::
   :header-rows: 1

   * - code
     - tt
     - slow_cold
     - fast_hot
   * - 18
     - -0.22
     - -0.09
     - -0.18
   * - 45
     - -0.44
     - -0.19
     - -0.41
   * - 91
     - -0.97
     - -0.51
     - -1.11
   * - 128
     - -1.37
     - -0.72
     - -1.77
   * - 157
     - -1.58
     - -1.05
     - -2.01
   * - 200
     - -1.98
     - -1.18
     - -2.35
   * - agreement
     - 1.98
     - 1.18
     - 2.35
   * - transistors' worst
     - -30.21 (code 157)
     - 24.58 (code 45)
     - -38.62 (code 157)
   * - model's worst
     - -31.79 (code 157)
     - 24.40 (code 45)
     - -40.63 (code 157)
   * - model's linear INL, 256 codes
     - 1.90
     - 5.75
     - 1.57

The difference has one sign and grows towards the top of the staircase, so the model's line
bows below the transistors' there by about 2 mV.

What the model leaves out
-------------------------

The noise figure is the stationary noise at each node where a level is sampled, integrated from
10 kHz, which stands for the sampled noise of a clocked circuit that ngspice cannot give. The
mismatch figure is the spread of twelve columns in one run, so it is good to about 20 %. The
injection of the switches is a constant offset, which endpoint correction removes; the model
lists it as the step it makes, from the chain bench. Leakage at B during the drive window is in
the chain's coupling term, and the line's drift after the window is the hold row's.
