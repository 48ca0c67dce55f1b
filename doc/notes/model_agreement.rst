The error model's agreement
===========================

The model bench judged the model by the difference in size between its worst endpoint-corrected
gamma error and the transistors' worst, over conv_gamma's eight codes. A model whose error had the
wrong sign, or its worst at another code, passed that check, and so did one that matched the
transistors only on the codes its form had been developed against.

Cause
-----

A comparison of two worst values throws away where and with which sign each occurs. The model's
own transistor run also converted conv_gamma's codes, against which the model's form was
developed, so it never tested the model between them.

Fix
---

agreement_mv is now the largest difference between the model's error and the transistors' at the
same code, which bounds the old comparison. The transistor run converts codes 0, 18, 45, 91,
128, 157, 200 and 255 instead, away from conv_gamma's except for the endpoints. With
``signoff sim signoff/khomet.toml model --corner CORNER`` at commit a4868f1 the agreement is
1.98, 1.18 and 2.35 mV at tt, slow_cold and fast_hot, each at code 200, where the model's error
sits below the transistors'.

No row of the model bench caught a circuit fault either. With the line switch's PMOS ten times
narrower (tests/faults/tgate_pmos_narrow.patch on a copy of commit 28882b4, the same command at
tt), the agreement stayed at 2.91 mV and met its row, although the model's linear INL was
17.15 mV against 1.90 mV on the product (a4868f1 at tt). The model's linear INL is now a row held
to the linearity limit, and that fault is planted against it. On the same patch at a4868f1 the
code-by-code agreement also misses its row, with 3.93, 3.08 and 3.85 mV at tt, slow_cold and
fast_hot, but by too little at slow_cold to serve as the fault's own row.
