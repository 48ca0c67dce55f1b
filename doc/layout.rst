Khomet core layout
==================

The drawn core is one column's two metering stages and their capacitor array: th_inv,
cap_array, ref_gen and out_pmos, instantiated by the subcircuit ``core`` in circuits/core.sp.
The level shifter of kh and the line switch stay schematic in circuits/channel.sp, which keeps
its estimated wire loads only on the nets that leave the core. ``make layout`` runs
layout/core.py, which draws the cell from the kit's PCells (nmosHV, pmosHV, cmim, ntap1, ptap1,
via_stack) into build/layout/core.gds. No GDS is committed.

.. image:: images/core_layout.png
   :width: 400

The picture is written by ``make layout-png`` (layout/picture.py).

Floorplan
---------

The cell is 140.5 um wide and 176.7 um tall. The capacitor array fills the north, 140 um square
with its vss margin. Below it runs a bus of 20 Metal2 tracks, one a net, and the device row sits
at the south edge, 80 um long. Devices reach the bus on Metal3 and the array reaches it on
Metal4, so the two kinds of vertical wire never meet. Every port is a bus track that runs to the
west edge, where it carries its label on Metal2. T, S and B are ports too, only so that the
benches can probe them.

.. list-table::
   :header-rows: 1

   * - ports
     - what they are
   * - ramp, vs, vb
     - staircase and the two references
   * - kp1, kh_b, kr_b, kc, kb, kp2_b, kd
     - switch phases at vdd level
   * - t, s, b
     - top plate of CO, metering node, bottom plate of CO
   * - x
     - output node, to the line switch
   * - vdd, vss
     - supply and ground, also the substrate

Capacitor array
---------------

The array holds 36 cap_cmim units of 18.2 um (0.5 pF), 5 um apart. The pattern is a table at
the top of the script, one letter a unit, north row first::

    X X X X X X
    X D M M M X
    X M O O M X
    X M O O M X
    X M M M M X
    X X X X X X

O is a CO unit (top plate T, bottom plate B), M a CM unit (S over vss) and X a dummy with both
plates on vss, which LVS drops. D is the CM unit whose bottom plate goes to its own port dr, the
drain ramp on S (Gamma conversion attempts, section Attempt 3). Its plate leaves on Metal5
through a free channel to its own track. A single unit cannot sit on the centroid, so the drain
unit takes a corner of the CM ring, and its charge is a twelfth of CM's. Unit counts and
sizes must still agree with circuits/cap_array.sp, which LVS checks.

Each signal leaves the array south through a channel between two columns. T runs on
TopMetal1 and B on Metal5 down the centre channel, T directly above B, so their only coupling
is to each other, in parallel with CO. S leaves through the channel west of it. Straps of
TopMetal1 chain the twelve CM top plates, except across the centre channel, where T passes.
The four CO bottom plates are closed into one Metal5 block. The rest of Metal5 is a vss sheet
under the CM units and the dummies, kept 0.6 um from every B shape, and each dummy's top plate
reaches it through a TopVia1 beside its MIM. No signal wire crosses a plate of another net.

A vss ring on TopMetal1, 2 um wide, runs in the gaps around the four CO units and reaches the
vss sheet through a TopVia1 in each of its pieces. It is open only where T's trunk leaves to the
south. Without it the edges of the CO plates faced CM's across 5 um, and S, which jumps by up to
3 V at the hold, coupled into T through about 4 fF of the 7.2 fF between them. T then rose
above vdd after a code-0 hold at fast_hot (note Kick of the hold on T). With the ring S and T
share 3.3 fF, nearly all of it along T's trunk between the two CM plates south of CO, where the
channel has no room for a guard. The ring adds about 9 fF from T to vss.

Matching
--------

- CO's four units sit at the centre and CM's twelve around them, so both have their centroid at
  the middle of the array.
- The ring of dummies gives every active unit a neighbour on all four sides at the same gap,
  and all units have the same orientation.
- TMR is placed beside TM2, with the same size and orientation. Each has its own well (vb and x)
  with its tap on the outer side, so the pair is a mirror image.
- TM1 stands alone, between the spill switch TP1 and the NMOS switches of ref_gen.
- In the bus, T, S and B each have a supply or a reference on both sides (t, vss, s, vdd, b,
  vb), because S jumps to vdd at the hold.

Devices
-------

The script reads every device's w and l from the block files, so the drawing follows them. The
nmosHV and pmosHV PCells draw no gate contact, so each gate is taken out below the channel to a
poly contact and then east on Metal3 to its riser. The NMOS devices share substrate taps on both
sides and in the middle of their group, and the PMOS devices sit in three wells: vdd (TH, TR,
TP2), vb (TMR) and x (TM2). One ThickGateOx region covers the whole row.

Verification
------------

signoff/khomet_core.toml (kind analog) lists the core with its layout and schematic, extracts
capacitance only, and runs conv_linear on the extracted core at every corner. The level
shifters and the line switch reach the benches as plain netlists, because listed as cells
without a layout they would make signoff judge the linearity row on the schematic. In
signoff/khomet.toml the core has its layout key too, so every bench there simulates the
extracted core.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, the kit's decks
     - 0 errors
   * - LVS, Magic and netgen
     - match, 11 MOS and 16 MIM units, the 20 dummies dropped
   * - layout fault cm_unit_dummy (one M slipped to X in the table)
     - caught by LVS
   * - linearity row, extracted core
     - see below

The extraction adds these capacitances (fF) on the nets that the schematic used to carry as
estimated loads of 16, 16 and 12 fF:

.. list-table::
   :header-rows: 1

   * - net
     - to vss
     - largest couplings
     - total
   * - T
     - 30.8
     - B 19.3, S 3.3
     - 57.0
   * - S
     - 85.7
     - vdd 6.8, T 3.3
     - 102.2
   * - B
     - 45.2
     - T 19.3, vb 5.8, vdd 5.0
     - 81.7

These are from the netlist that ``signoff sim signoff/khomet_core.toml conv_linear`` extracted
at commit f71fea6 (netlists/core.spice in its output folder). Before the guard ring around CO
(commit 28882b4) T had 22.0 fF to vss and 7.2 fF to S.

The linear transfer (endpoint-fit INL, conv_linear):

.. list-table::
   :header-rows: 1

   * - netlist
     - tt
     - slow_cold
     - fast_hot
   * - schematic, estimated loads on T, S and B
     - 4.245 mV
     - 12.315 mV
     - 11.1 mV
   * - schematic, no loads on T, S and B
     -
     - 13.572 mV
     -
   * - extracted core
     - 4.599 mV
     - 13.645 mV
     - 10.010 mV
   * - extracted core, drain unit drawn, linear pedestal law of commit faf45c6
     - 2.173 mV
     - 5.520 mV
     - 1.313 mV
   * - extracted core, TM2 and TMR 8/1, vb 0.80 V, guard ring around CO
     - 4.926 mV
     - 9.021 mV
     - 5.138 mV
   * - the same, linear pedestal 46 mV rising 0.285 mV/K
     - 2.430 mV
     - 2.415 mV
     - 5.152 mV

The first three rows are on the first staircase (60 mV pedestal, R0 0.95 V). There the
extracted core missed the specification's 12.5 mV at slow_cold, and so did the schematic
without the estimated loads on T, S and B, so the layout itself adds under 0.1 mV and the miss
belonged to the staircase's start state (note Linearity of the extracted core). The last row is
``signoff run signoff/khomet_core.toml`` in ``.ci/run`` from a clean clone of commit 8028cb4,
which ends SIGNOFF PASS with DRC, LVS, extraction and both faults (cm_unit_dummy and
tm1_body_to_s, each caught by LVS).
The last two rows are ``signoff sim signoff/khomet_core.toml conv_linear`` at each corner at
commits f71fea6 and 58efb48. Without the compression of the top codes that the 4/2 TM2 gave,
the transfer bowed the other way by up to 9 mV at slow_cold until the linear staircase's
pedestal was retuned (notes Linearity at the fast, hot, low-supply crossing and Spill
pedestal). DRC and LVS of that layout pass (``signoff run signoff/khomet_core.toml --only
drc,lvs`` at commit fd28232, whose layout is that of f71fea6 and 58efb48).

Runs
----

All at commit c6c6d45 unless a line says otherwise.

- ``signoff run -j 2 signoff/khomet_core.toml``: DRC, LVS, extraction, the fault, and
  conv_linear at tt, slow_cold and fast_hot on the extracted core. It took 11 minutes of wall
  time and 16 minutes of CPU with two cores, most of it the three conversions.
- ``signoff sim signoff/khomet.toml conv_linear --corner tt --out build/lay_sim``: 4.599 mV on
  the extracted core through the kind-models configuration, the same as khomet_core gives, and
  line_history 0.406 mV (0.263 mV on the schematic).
- ``signoff sim signoff/khomet.toml conv_linear --corner slow_cold --schematic``: 13.572 mV,
  the schematic without loads on T, S and B.
- The schematic row with estimated loads is ``signoff sim signoff/khomet.toml conv_linear``
  at commit 9c83f75 for tt (4.245 mV) and slow_cold (12.315 mV), and ``signoff run
  signoff/khomet.toml`` at commit 07d4e3b for fast_hot (11.1 mV).
