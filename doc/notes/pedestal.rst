Spill pedestal
==============

The plan put the staircase on a pedestal of about 20 mV during the spill, so that TM1 would
start the ramp with the lag it has while tracking. With 20 mV the first codes carried a
decaying error: the linear transfer bowed by 62 mV at the typical corner, largest near code 64,
and code 1 sat 4.8 mV above the endpoint line.

Cause
-----

At code 0 S sat about 25 mV behind the law it follows later in the ramp (75 mV on T), and it
caught up over some tens of codes. The lag relaxes with a time constant of CM times Ut over the
tracking current, about 11 codes, so a start that is off by tens of millivolts shows over the
first quarter of the ramp. A simple estimate from the spill's time law predicts a much smaller
offset, and of the other sign, so the size of the offset is not explained yet; the pedestal is
set by measurement.

Fix
---

The pedestal was swept at the typical corner, and 60 mV gave the flattest transfer (within
4 mV at codes 0 to 255). The staircase now rests 60 mV above R0 during the spill
(``Staircase.pedestal`` in ``khomet/stimuli.py``).

The best pedestal moves with temperature, because the lag is a multiple of n Ut. At 60 mV the
same sweep gave -14.8 mV at code 32 at ss, 3.0 V and -20 C, and +19.5 mV at code 64 at ff,
3.6 V and 85 C. In the whole circuit, with the 0.78 V span, the linear transfer is within
4.2 mV at tt, 12.3 mV at slow_cold and 11.1 mV at fast_hot (``signoff run`` at commit 07d4e3b).
The spread is open and belongs to closing the corners.

Runs
----

A one-column development deck with ideal phase sources and the same core blocks, run by hand
in ngspice outside the project, codes 0 to 255 in 11 to 15 points, with a 0.72 V span for the
20 mV case and 0.76 V for the corner sweep. It was not kept, because conv_linear now carries the
check on the whole circuit.
