Crosstalk through the drain pin
===============================

The drain pin carries the bottom plate of one CM unit in every column, so the eight columns share
one node. When a column holds, TH lifts its S by about 2.5 V, and its drain unit kicks the shared
node by about 1.5 pC. Through the pin's source impedance the node jumps and settles again, and
every other column's S follows it through its own drain unit. A column that is still tracking
sees its S pushed above the staircase's level for a few nanoseconds, TM1 stops metering while it
is, and the lag it then carries relaxes only over tens of clocks. A column that holds a few
clocks after its neighbours therefore lands low.

With the bench's 1 kOhm source, a code-146 line moved by 1.46 mV between neighbours at code 0
and seven neighbours at code 142, three times the 0.5 mV that a line may move with its
neighbours' codes.

Cause
-----

The source impedance was chosen for the drain ramp alone, which falls 1.1 V over 16 us and
needs almost no current. The kick is a charge, so what the other columns see is about the
charge times the source resistance (the node's capacitance sets only how high and how short the
kick is). A decoupling capacitor alone does not help for the same reason, and on a ramping pin
it costs C V^2 a line.

Fix
---

The pin is driven through 100 Ohm, still from a current into a resistor that follows absolute
temperature. The kick's area falls tenfold, and the line moved by 0.16 mV. The project's row
crosstalk (at most 0.5 mV, conv_gamma's staircase and drain at tt, a code-146 column between
neighbours at code 0 and at code 142) keeps the case. The pin's energy is metered in the power
bench.

Runs
----

``signoff sim signoff/khomet.toml crosstalk --corner tt`` at commit e03666b gave 0.162 mV. The
1 kOhm figure is the same command on a copy of commit e03666b with DRAIN_OHM set to 1000 in
khomet/stimuli.py and the stimuli rewritten by ``python3 -m khomet.stimuli``: 1.46 mV.
