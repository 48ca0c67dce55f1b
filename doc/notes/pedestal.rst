Spill pedestal
==============

The plan put the staircase on a pedestal of about 20 mV during the spill, so that TM1 would
start the ramp with the lag it has while tracking. With 20 mV the first codes carried a
decaying error: the linear transfer bowed by 62 mV at the typical corner, largest near code 64,
and code 1 sat 4.8 mV above the endpoint line.

Cause
-----

The spill ends at a lower current than the tracking current only by the ratio of the two time
laws, but the first 30 mV step then has to bring S up to the tracking lag within a few codes,
and the lag settles with a time constant of about 11 codes (CM times n Ut over the tracking
current). A pedestal of 20 mV leaves S about 25 mV behind the tracking law at code 0, which is
75 mV on T.

Fix
---

The pedestal was swept at the typical corner, and 60 mV gave the flattest transfer (within
4 mV at codes 0 to 255). The staircase now rests 60 mV above R0 during the spill
(``Staircase.pedestal`` in ``khomet/stimuli.py``).

The best pedestal moves with temperature, because the lag is a multiple of n Ut. At 60 mV the
same sweep gave -14.8 mV at code 32 at ss, 3.0 V and -20 C, and +19.5 mV at code 64 at ff,
3.6 V and 85 C. That spread is open and belongs to closing the corners.

Runs
----

A one-column development deck with ideal phase sources and the same core blocks, run by hand
in ngspice outside the project, codes 0 to 255 in 11 to 15 points. It was not kept, because
conv_linear now carries the check on the whole circuit.
