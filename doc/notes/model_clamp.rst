B's clamp in the error model
============================

With the chain to the line taken against T's fall alone, the model read 41 mV at tt where its own
transistor run gave 30 mV. Taking T's fall from CO's charge instead of from T made it worse
before it made it better.

Cause
-----

B is clamped by the diode-connected TMR, which can only pull B up. While TM1 meters, the clamp
carries TM1's current through CO, so B sits lower the faster TM1 meters: 0.29 V at code 0 and
0.14 V at code 255 at tt, where the drain keeps TM1 conducting even on the flat codes. B's level
at the hold reaches the line with a weight of about 0.05, CO's share lost to C_B and T's own
capacitance, which is a few millivolts across the codes. The chain bench's columns meter one
large step, so their B at the hold follows their own current, not the conversion's, and its
lowest column, where TM1 is off, had crept up to 0.39 V.

Fix
---

The chain bench now reads B at the start and at the hold, the model takes T's fall as the charge
on CO and T's own capacitance, and it corrects the chain to a common B. A clamp bench gives the
clamp's current against B, and the model tracks B through the ramp from its level at the ramp's
start (from the spill bench) with TM1's current at each code (``clamp_track``). With the
transistors' own B and T's fall, the chain then gave every gamma code within 0.4 mV at tt; with
the model's own, the agreement was 1.5 mV at tt (runs by hand on the model's run folders).
