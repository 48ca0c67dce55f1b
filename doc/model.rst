Error model
===========

The error model (khomet/model.py) gives the line level of all 256 codes of either staircase at one
corner, term by term, from block benches run at that corner. It exists because a transistor run of
all 256 codes is far too long for CI. The command bench model (benches/model.py) runs the block
benches through signoff's header and netlist, builds the model, and compares it with its own
transistor run of the eight conv_gamma codes. Nothing in the model is fitted to that run.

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

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - deck
     - what it runs
     - what the model takes
   * - tm1.sp
     - th_inv's TM1, gate from 0.2 to 2.2 V and S from 0 to 1.2 V, T at vs and at vdd less 1.9 V
     - P(g) at 10 nA, the current against q at each S from 0.2 to 0.9 V, less the leakage into S
       that the lowest gate shows, and DIBL
   * - spill.sp
     - the drawn core on both staircases, from clock 290 to a few steps into the ramp, with the
       controller's phases
     - S's rise over the last pedestal clock, and B at the ramp's start
   * - caps.sp
     - the drawn core at 1 MHz, one node driven at a time
     - C_S, the drain unit, C_T, CO and C_B
   * - clamp.sp
     - ref_gen with the clamp closed, B swept
     - the clamp's current against B
   * - chain.sp
     - twelve drawn cores with the line switch and the line, each metering one step of its own
       size, then hold, restore and the drive window
     - B after the restore, B at the end of the window and the line, against T's fall
   * - mismatch.sp
     - chain.sp with every column at code 128 of the linear staircase and the kit's mismatch models
     - the line's sigma over twelve columns
   * - noise.sp
     - .noise without KLU at S while TM1 meters at 100 nA, across CO while TR is on, and at the
       line while TM2 meters at 130 nA, each from 10 kHz up
     - the line's noise, an estimate
   * - conversion.sp
     - eight columns on the gamma staircase, one line, the controller in d_cosim
     - the transistors' line levels, for agreement only

Figures
-------

The bench prints agreement_mv, the difference in size between the model's worst endpoint-corrected
error over the eight conv_gamma codes and the transistors' worst over the same codes. It also
prints the largest difference at any one of those codes (code_difference_mv), the model's gamma
INL and DNL over 256 codes, its linear INL, the noise estimate (noise_uv) and the mismatch sigma
(mismatch_sigma_mv). ``make model`` runs it at the three corners and writes the 256-code records
of both staircases and the budgets to doc/records, and the budget table to the datasheet.

The agreement at each corner, from ``make model`` at commit 567d9d3 (the records in doc/records
name the same run):

.. list-table::
   :header-rows: 1

   * - corner
     - agreement
     - largest difference at a code
     - transistors' worst
     - model's worst
   * - tt
     - 1.50 mV
     - 1.88 mV
     - 29.97 mV
     - 31.46 mV
   * - slow_cold
     - 0.18 mV
     - 1.37 mV
     - 24.97 mV
     - 24.79 mV
   * - fast_hot
     - 1.96 mV
     - 2.22 mV
     - 38.48 mV
     - 40.43 mV

What the model leaves out
-------------------------

The noise figure is the stationary noise at each node where a level is sampled, integrated from
10 kHz, which stands for the sampled noise of a clocked circuit that ngspice cannot give. The
mismatch figure is the spread of twelve columns in one run, so it is good to about 20 %. The
injection of the switches is a constant offset, which endpoint correction removes; the model
lists it as the step it makes, from the chain bench. Leakage at B during the drive window is in
the chain's coupling term, and the line's drift after the window is the hold row's.
