Controller in the stock OpenROAD flow
=====================================

Two traps were met on the first runs of the controller through the kit's stock OpenROAD flow.

Clock tree fanout
-----------------

With ``CTS_BUF_DISTANCE`` at 100 um, the tree builder drove the 16 leaf buffers of ``code_clk``,
the gated clock of the 64 code registers, from a single buffer. That is twice the Liberty fanout
limit of 8, and the flow finished without a word about it. Only a fanout report on the built
tree showed it.

Fix
~~~

``CTS_BUF_DISTANCE`` is 50 um, which adds a buffered level to the tree (21 buffers in place of
17). The routed layout then has no fanout, slew or capacitance violator at either corner, and
the timing log of each corner lists any that come back.

Paths in config.mk
------------------

The flow's Makefile sets ``DESIGN_DIR`` only after it has read the design's config.mk, so paths
built from it with ``:=`` came out empty, and make stopped with no rule for ``//rtl/...``.

Fix
~~~

flow/config.mk takes its own folder from ``MAKEFILE_LIST`` and builds every project path from
that.

Runs
----

Both traps were met in ``make flow`` runs before commit 8ccccb1, which holds both fixes, and
those runs are not recorded. ``make flow`` at commit 5928cc3 builds code_clk's tree from 21
buffers (one root, four in the middle level and 16 leaves, in
build/flow/results/ihp-sg13g2/khomet_ctrl/base/6_final.v), and the violator report in its
timing log of each corner lists no fanout, slew or capacitance violator. The 17-buffer tree was
not built again.
