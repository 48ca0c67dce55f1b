Leakage into S in TM1's sweep
=============================

At fast_hot the model bench stopped: TM1's sweep at S = 0.2 V did not reach the weak-inversion
drives the model needs.

Cause
-----

At 85 C about 74 pA leaks into S through the open switches TH and TP1 whatever TM1's gate does,
so the sweep's smallest currents are that leakage and not TM1's. With the sweep cut above the
leakage, the table of TM1's current began at a drive of -1.5, where the model asks for -5. At
slow_cold the opposite happened: T's lower level sits below S at the top of the sweep, and the
drain term took the logarithm of a negative current.

Fix
---

The model takes the leakage at the lowest gate off each curve, keeps the points three times
above it, and below them continues TM1's current in weak inversion, where it falls by e for
every thermal voltage of drive. The drain term uses only the points with S up to 0.6 V and a
positive current at both drain levels.
