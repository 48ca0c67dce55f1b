Metering below balance in the error model
=========================================

The model bench first gave an agreement of 6.9 mV at fast_hot, against 0.7 mV at slow_cold
(``signoff sim signoff/khomet.toml model --corner slow_cold,fast_hot``). At code 0 the model had S
falling by 4.5 mV where the transistors' S stood still. The run of these figures is not
recorded. A rerun of the first commit of the model (a761b73) with the same command, one corner
a run, now stops in the model's fit at both corners and gives no figure.

Cause
-----

At 85 C the drain is larger (it follows absolute temperature) and the pedestal's fall leaves TM1
conducting less than the drain draws, so q starts below the level where the two balance and
rises toward it. The time table of the lag law (``_Flow`` in khomet/lag.py) covered only drives
above that level, and clamped anything below it to the level itself, which dropped S at once.

Fix
---

``_Flow`` now keeps a second table below the balance, where the net current is the drain's less
TM1's and q rises. At fast_hot the model's charge then came within 2.2 mV of T's fall at every
code, a comparison whose run is not recorded, and the agreement went to 1.96 mV
(``signoff sim signoff/khomet.toml model --corner fast_hot`` at commit 9fe9f58, where the
agreement still compared the sizes of the worst errors over conv_gamma's codes).
