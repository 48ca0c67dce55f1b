B's clamp in the error model
============================

With the chain to the line taken against T's fall alone, the model read 41 mV at tt where its own
transistor run gave 30 mV. Taking T's fall from CO's charge instead of from T made it worse
before it made it better. The runs of these early forms of the model are not recorded.

Cause
-----

B is clamped by the diode-connected TMR, which can only pull B up. While TM1 meters, the clamp
carries TM1's current through CO, so B sits lower the faster TM1 meters: 0.29 V at code 0 and
0.14 V at code 255 at tt, where the drain keeps TM1 conducting even on the flat codes. B's level
at the hold reaches the line with a weight of about 0.05, CO's share lost to C_B and T's own
capacitance, which is a few millivolts across the codes. The chain bench's columns meter one
large step, so their B at the hold follows their own current, not the conversion's, and its
lowest column, where TM1 is off, had crept up to 0.39 V. These levels are B before the hold in
the model bench's transistor run and in its chain bench, and the weight comes from its
capacitance bench, all in ``signoff sim signoff/khomet.toml model --corner tt`` at commit a4868f1
(0.295 V, 0.144 V, 0.386 V and 0.053).

Fix
---

The chain bench now reads B at the start and at the hold, the model takes T's fall as the charge
on CO and T's own capacitance, and it corrects the chain to a common B. A clamp bench gives the
clamp's current against B, and the model tracks B through the ramp from its level at the ramp's
start (from the spill bench) with TM1's current at each code (``clamp_track``). With the
transistors' own B and T's fall, the chain then gave every gamma code within 0.4 mV at tt, a
comparison whose run is not recorded. With the model's own, the agreement was 1.50 mV at tt
(``signoff sim signoff/khomet.toml model --corner tt`` at commit 9fe9f58, where the agreement
still compared the sizes of the worst errors over conv_gamma's codes; the largest difference
at one code was 1.88 mV).
