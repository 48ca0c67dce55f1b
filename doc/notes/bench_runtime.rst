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

The conv_gamma deck from signoff's run folder, run by hand with ngspice at tt: 1 ns step and
sparse solver 446 s; 5 ns 153 s; 10 ns with KLU 136 s; 5 ns with KLU and reltol 1e-3 98 s.

Staircase pedestal
------------------

The first temperature-following pedestal was a behavioural source (and then a voltage-controlled
source) between the staircase PWL and its source resistor. Each tripled the analysis time of a
conversion bench at tt (985 s against 345 s for the same deck with the pedestal written into the
staircase PWL, with the same load on the machine), although the accepted time steps rose by only
10 %, and conv_linear at fast_hot did not finish within signoff's 30 minutes. The pedestal is now
a PWL current into a resistor in series with the staircase source, which ran in 246 s against
249 s for the plain PWL and gave the same levels within 3 uV. Runs: copies of the tt deck of
conv_linear, run by hand with ngspice, one at a time beside the other work on the machine.
