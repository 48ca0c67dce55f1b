Operating point of the whole-circuit benches
============================================

Every whole-circuit bench (conv_gamma, conv_linear, hold, thresh, power) failed its operating
point. Gmin stepping and source stepping both failed, and ngspice fell back to a transient
operating point, which leaves the level shifters' latches and the floating nodes wherever that
ramp happens to leave them.

Cause
-----

d_cosim reports zero on every output at time zero, because it does not run the controller
before the first time step. The operating point therefore sees kr and kd low as well, not at
their reset values, so TR and TD are open along with every other switch. T then connects to the
rest of the circuit only through off devices (TM1, TR and CO), and the solver reports a singular
matrix at T. B, X, the metering node between TM2 and TD and the data lines float the same way.
The latches themselves were not the trouble, because every shifter's input is defined, so each
latch has a single state.

Fix
---

The eight-column benches (benches/eight_columns.inc) and thresh hold the floating nodes with
``.ic`` for the operating point only: T at vs, as TR holds it in reset, S at vdd, as TH left it
in clock 291, and B, X, the metering node and the lines discharged. The shifters get
``.nodeset`` in the state of a low input, which is what the operating point sees. kr and kd
then reach their reset values 0.3 ns into the transient, and their two shifters flip from the
state of a low input, the case that ls_flip measures. We did not give those two latches their
reset state, because against a low input they would flip away from it at the first time step
and back 0.3 ns later.

With these lines the operating point converges with no gmin or source stepping in every run
listed below.

The line levels of conv_linear moved by up to 131 uV at tt, 93 uV at slow_cold and 170 uV at
fast_hot, growing with the code, so the start state still leaves a gain change below 1e-4 two
lines later. It is not the simulator's tolerance: halving reltol moves the levels by at most
7 uV, before the change and after it. We have not found the path that carries it. The
endpoint-fit INL moved by at most 7 uV and history_mv by at most 5 uV, and the movement is of
the order of the 0.1 mV rms that the plan's noise budget estimates.

The hold bench converts its first line straight after reset, with no history line, so its start
state counts for more. Its T - B drift at fast_hot reads 0.26 mV now against 0.115 mV in the
whole run at 07d4e3b. We did not rerun the hold bench before the change, so the share of the
start state in that difference is not known.

Runs
----

``signoff sim signoff/khomet.toml BENCH --corner CORNER --out build/...``, before the change at
commit 9c83f75 and after it at commit 6d8ebf2:

.. list-table::
   :header-rows: 1

   * - bench
     - before
     - after
   * - conv_linear
     - tt, slow_cold, fast_hot; tt again with reltol 5e-5
     - tt, slow_cold, fast_hot, five mismatch samples at tt; tt again with reltol 5e-5
   * - conv_gamma
     - (signoff's note in the whole run at 07d4e3b)
     - tt
   * - hold
     - (the same)
     - fast_hot
   * - thresh
     - (the same)
     - ss, tt and ff at 3.3 V and 27 C, one mismatch sample
   * - power
     - (the same)
     - tt

The run logs before show "Transient op started", and the logs after show the initial transient
solution with no stepping. conv_gamma was not run at slow_cold or fast_hot, but its circuit and
its staircase at time zero are those of conv_linear. How reltol was set to 5e-5 for the two
repeated runs at tt is not recorded, and their folders were not kept.
