Linearity of the extracted core
===============================

On the extracted core, conv_linear gives an endpoint-fit INL of 13.645 mV at slow_cold,
against the specification's 12.5 mV. The schematic with estimated wire loads gave 12.315 mV
there, and tt and fast_hot pass on both (4.599 and 10.010 mV extracted).

Cause
-----

The error is the start-state error of the first codes (largest at code 36, -13.6 mV), which
the spill pedestal sets and which is at its margin at slow_cold (note Spill pedestal). The
schematic without any load on T, S and B gives 13.572 mV at slow_cold, within 0.1 mV of the
extracted core, although the extraction adds about 80 fF on S, 43 fF on B and 22 fF on T to
vss, plus 19 fF from T to B. The layout therefore moves the figure by under 0.1 mV, and the
estimated loads happened to pull the schematic just inside the limit. Which of the 16 fF
loads did that was not isolated.

Fix
---

None in the layout. The pedestal and span of the staircase are the lever. With the later
staircase that follows absolute temperature (48 mV pedestal, 0.74 V span, commit c246c19), the
same extracted core gives 2.986, 6.456 and 8.704 mV at tt, slow_cold and fast_hot. With the
pedestal law of commit faf45c6 (49 mV rising 0.233 mV/K) and the drain unit drawn, the
extracted core gives 2.173, 5.520 and 1.313 mV, and khomet_core signs off. The law was retuned
later for the 8/1 output stage (note Spill pedestal).

Runs
----

- ``signoff run -j 2 signoff/khomet_core.toml`` at commit c6c6d45: 4.599, 13.645 and
  10.010 mV at tt, slow_cold and fast_hot.
- ``signoff sim signoff/khomet.toml conv_linear --corner slow_cold --schematic`` at commit
  c6c6d45: 13.572 mV, no loads on T, S and B.
- ``signoff sim signoff/khomet.toml conv_linear --corner slow_cold`` at commit 9c83f75:
  12.315 mV, estimated loads.
- ``signoff sim signoff/khomet_core.toml conv_linear`` at each corner on a copy of commit
  c6c6d45 with the staircase stimuli, rig and khomet/stimuli.py of commit c246c19.
- ``signoff run signoff/khomet_core.toml`` in ``.ci/run`` from a clean clone of commit 8028cb4:
  2.173, 5.520 and 1.313 mV at tt, slow_cold and fast_hot, SIGNOFF PASS.
- ``signoff extract signoff/khomet.toml core`` at commit 7d6ef86, for the capacitances above:
  77 fF on S, 43 fF on B and 22 fF on T to vss, and 19 fF from T to B. That core has the drain
  unit, which the core of c6c6d45 did not have, and the extraction of c6c6d45 was not kept.
