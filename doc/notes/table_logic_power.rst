Power of the table mode's logic
===============================

The controller's first cut with the gamma table, the 10-bit column registers and the fine hold
flip-flops drew 80 uW in OpenSTA on the routed netlist of the stock flow (staircase mode, the
power testbench's line of activity), against 48.5 uW before. At 10 uW per column it would have
taken the power row from 12.75 uW to about 16.7 uW, over the specification's 16 uW.

Cause
-----

Three things added up. Each column's load clock went through a second clock gate behind the
shared one, and CTS balanced the tree by inserting delay buffers that switched on every clock.
The fine hold flip-flops were clocked on every falling edge in the staircase mode too, where they
never change. And the table makes the controller about 2.4 times larger after synthesis
(15.5k um2 against 6.45k um2), so CTS sized its buffers for the larger core, buf_8 and buf_16
instead of buf_4 and buf_8, which doubled the tree's power.

Fix
---

Each column's clock gate sits directly on clk, enabled in its own load clock. The fine hold
flip-flops get their clock through a gate that is open only in the table mode. CTS gets
-sink_buffer_max_cap_derate 0.02 (flow/config.mk, with the flow's own CTS arguments repeated,
because CTS_ARGS replaces them), which keeps buf_4 and buf_8 and still meets every slew and load
limit at the slow corner. The logic then draws 55.3 uW, 6.92 uW per column, in scripts/
logic_power.py on the routed netlist before the table mode was committed; the power row's figure
is the CI run's. The flow routes with no violation, with setup slack 17.42 ns and hold slack
0.41 ns at the slow corner and 18.45 ns and 0.16 ns at the fast corner.
