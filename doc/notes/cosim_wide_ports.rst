Wide ports in the d_cosim library
=================================

ngspice's Verilator shim, which ``ngspice vlnggen`` compiles into every d_cosim library, sets
and reads port bits with ``1 << bit`` on an int. On a 36-bit probe input bits 0 to 30 mapped
correctly and bits 31 to 35 did not, and a port of more than 64 bits does not compile. The
controller's single input vector has 66 bits (eight codes, reset and clock).

Fix
---

``scripts/cosim_shim.py`` writes a corrected copy of the shim into ``build/cosim/shim``, and
``make cosim`` puts that folder first on vlnggen's source path. The script stops if the shim's
text no longer matches, rather than writing a copy that may be wrong. With the copy a 70-bit
probe mapped every bit. vlnggen also exits 0 after a failed build, so the rule checks that the
library was made.

Runs
----

The 36-bit and 70-bit probes were small d_cosim decks run with ngspice before commit 34749eb,
which brought the corrected shim in. They were not kept.
