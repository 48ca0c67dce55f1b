Moving a unit in the array table
================================

The second circuit fault was first to be one unit of the capacitor array moved from CM to CO, in
the array table of layout/core.py and in cap_array.sp alike. The drawn core did not follow.

What was seen
-------------

With the unit at the west end of the second row, the model's chain bench on the patched copy
left every line within 10 mV of the others and T barely moved: B's new bottom plate sat against
the drain's Metal5 trunk down the westmost channel, and the two merged. With the unit at the east
end of that row, ``signoff extract signoff/khomet.toml core`` stopped at LVS: the unit's top
plate was left on a net of its own and its bottom plate joined the vss sheet.

Cause
-----

The array script routes T, S, B and the drain by straps between neighbours and one trunk a net,
and it was written and checked for the table it draws. A CO unit outside the centre block meets
trunks and keep-outs that it was never placed against.

What was done
-------------

The fault that moves the model's figures is a narrow PMOS in the line switch instead
(tests/faults/tgate_pmos_narrow.patch), which the chain bench drives through. The array script
is not changed; a new arrangement of the array needs its routing checked by DRC and LVS in
signoff/khomet_core.toml, as the drawn table has been.

Runs
----

Both trials ran on copies of the project with the unit moved in the array table and in
cap_array.sp: the model's chain bench for the west unit, and ``signoff extract
signoff/khomet.toml core`` for the east one. The command and corner of the chain bench's run and
the commit of both are not recorded, and the patched copies were not kept. The fault that took
their place went in with commit 9fe9f58.
