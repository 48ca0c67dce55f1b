Core layout rule failures
=========================

The first draw of the core passed LVS but not DRC, with three rules of the kit's decks:

- NW.e1, an NWell tie inside ThickGateOx needs 0.62 um of NWell around it; the well group was
  drawn around the ntap1's own well, which reaches only 0.24 um.
- NBL.a, nBuLay width 1 um, at the ntap1 of each well. The deck derives a buried layer from
  every NWell wider than 3 um (the well less 1 um) and merges it with the one that ntap1 draws,
  and where the tap's square stuck out past the derived one the merge left slivers.
- M2.d, Metal2 area 0.144 um2, on the one-column via stacks over the source and drain stripes,
  whose Metal2 is 0.14 um2.

Fix
---

The well now reaches 1.3 um past every ntap1, so the tap's buried layer lies inside the derived
one. Each one-column stack gets a 0.26 um by 0.7 um Metal2 pad.

A trial with one CM unit turned into D (its bottom plate on its own port) then failed M3.b,
because the array's drop of dr passed 0.2 um from a device riser on Metal3, where it would have
shorted. The array's drops now run on Metal4 and land on their tracks clear of every riser, so
the devices and the array can never meet on one layer.

Runs
----

``signoff run signoff/khomet_core.toml --only drc,lvs`` after each change, on scratch
configurations of the same cell; the D trial used a copy of cap_array.sp with ``XCM12 s dr``
and passed DRC and LVS once the drops moved to Metal4. The commits of these runs are not
recorded. The fixes went in with the drawn core in commit c6c6d45, and the drain unit in commit
7f08111. The final figures are in Khomet core layout, section Verification.
