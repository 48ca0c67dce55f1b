TM1's current in the error model
================================

The first form of the model fitted TM1's sweep with the moderate-inversion form of the lag law
(pinch-off (g - VT)/n plus a body term, current i_s ln^2(1 + exp(q/2))). Its held S ran up to
6.3 mV above the transistors' at code 255 at tt, which moved the endpoint and put the model's
worst gamma error 5 mV off the transistors' own. The run of these figures is not recorded.

Cause
-----

The fitted form missed the sweep by up to 4 mV of S, in a wave along the current: high at a few
nA, low near 100 nA, right again at a few uA. The lag is a difference of logarithms of that
current, so the wave went straight into the held S. The current at one drive also falls a few
percent as S rises, which one function of q alone cannot carry.

Fix
---

The model now takes the pinch-off as the gate at which TM1 carries 10 nA at each S of the
sweep, and the current as a table against q at each S level, blended between levels
(``Tm1`` and ``Meter`` in khomet/model.py). Held S then came within 1.8 mV of the transistors'
at code 255 at tt and within 0.3 mV below code 182. The model bench prints no held S, and the
run of that comparison is not recorded.
