Narrow PMOS in the line switch
==============================

The line switch was first given an 8 um PMOS. Its drain leaks about 20 pA into a code-0 line at
fast_hot, which looked like a failed hold row against the 1.7 pA of the plan's budget table, so
the PMOS was cut to 0.6 um and the precharge stretched from three clocks to eight to make up for
its resistance. conv_linear at tt then bowed by 24.5 mV, against 6.5 mV with the 8 um PMOS and
the same timing.

Cause
-----

The budget had the wrong prefix. 3 mV on 10 pF over 18 us is 1.7 nA, not 1.7 pA, so 20 pA moves
the line by 36 uV. The narrow PMOS raised the switch resistance near 2.3 V, where the NMOS is
nearly off, and with the shorter metering window the tail current left a code-dependent drop
across it.

Fix
---

The 8 um PMOS and the three-clock precharge are back. The T hold budget of the plan has the
same slip (3 mV on 2 pF over 22 us is 270 pA).

Runs
----

``signoff sim signoff/khomet.toml conv_linear --corner tt`` with the 0.6 um and the 8 um PMOS,
both with the eight-clock precharge, and ``signoff sim signoff/khomet.toml hold --corner
fast_hot`` with the 8 um PMOS, which gave a line drift of 0.02 mV. The commit of these runs is
not recorded. In the CI run of commit 83e9f31 (README), hold_line is 0.027 mV and tgate_leakage
24.2 pA at fast_hot.
