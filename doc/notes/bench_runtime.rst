Bench run time
==============

The first eight-column conversion took 446 s of analysis at the typical corner, well past the
3 minutes a corner that CI can afford, and its deck ran the transient twice.

Cause
-----

``.tran 1n`` caps the time step at 1 ns over 40 us, although every edge of the logic and the
staircase is a breakpoint anyway. A ``.control`` block with ``run`` in a deck that signoff
drives in batch mode runs the analysis a second time.

Fix
---

The decks use ``.tran 10n`` and KLU, and hold no ``.control`` block. The bench scripts read the
measurements from the run log. Line levels moved by less than 30 uV.

Runs
----

The deck that signoff wrote in its run folder for conv_gamma at tt, changed in its ``.tran`` line
and options and then run with ngspice alone: 1 ns step and sparse solver 446 s; 5 ns 153 s;
10 ns with KLU 136 s; 5 ns with KLU and reltol 1e-3 98 s. The commit of that run folder is not
recorded. The decks took ``.tran 10n`` and KLU in commit 9d0056d.

Staircase pedestal
------------------

The first temperature-following pedestal was a behavioural source (and then a voltage-controlled
source) between the staircase PWL and its source resistor. Each tripled the analysis time of a
conversion bench at tt (985 s against 345 s for the same deck with the pedestal written into the
staircase PWL, with the same load on the machine), although the accepted time steps rose by only
10 %, and conv_linear at fast_hot did not finish within signoff's 30 minutes. The pedestal is now
a PWL current into a resistor in series with the staircase source, which ran in 246 s against
249 s for the plain PWL and gave the same levels within 3 uV.

These times come from the deck that signoff wrote for conv_linear at tt, with the pedestal
written in each form and run with ngspice alone, one at a time beside the other work on the
machine. The forms are those of commits 6fac986 (behavioural source), 909443f (controlled
sources) and c246c19 (current into the resistor). Which commit's run folder each deck came from
is not recorded, and the conv_linear run at fast_hot that did not finish is not recorded either.
