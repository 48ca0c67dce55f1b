Start of the coarse branch
==========================

In the table mode every coarse code is measured against code 0, which TM1 holds at clock 2, three
clocks after TR lets go of T. By then TM1 must meter at the steady lag of the coarse slope
(23.125 mV every 3 clocks), or the difference shows up as an offset of every later coarse step
against code 0, which endpoint correction turns into a bow with its largest error near c = 4
to 9 (gamma codes 109 and 146).

The runs below are development runs of conv_table (transistors, core extracted) on the working
tree before the table mode was committed, with a development build of the controller's table
mode in d_cosim. Each figure is the worst line error over the codes that conv_table converts,
not over every code. The runs were not kept; the figures of the committed design are the CI
run's.

.. list-table::
   :header-rows: 1

   * - coarse start
     - tt
     - slow_cold
     - fast_hot
     - fast_hot, 3.0 V
   * - spill at -15 mV below R0 (the 4-clock trial's zero), no lead-in
     - 24.7 mV
     -
     -
     -
   * - spill at -42 mV below R0, following absolute temperature, no lead-in
     - 2.2 mV
     - 23.9 mV
     - 18.3 mV
     - 20.5 mV
   * - five lead-in steps from 0.758 V, spill at that level
     - 3.5 mV
     - 10.2 mV
     - 12.0 mV
     -
   * - five lead-in steps from 0.803 V, spill at that level
     - 7.2 mV
     - 2.4 mV
     - 14.6 mV
     - 18.0 mV
   * - the same, spill 35 mV above the lead-in at 27 C (-10 mV at -20 C, 80 mV at 85 C)
     - 4.6 mV
     - 1.6 mV
     - 8.0 mV
     - 10.3 mV

Cause
-----

A pedestal alone sets TM1's lag through the spill, and the spill depends on TM1's threshold. The
pedestal that suits tt is about 20 mV wrong at slow_cold and fast_hot, with errors of opposite
signs (S waits for the ramp at the cold end and runs ahead of it at the hot end), and the error
moves by about 0.9 mV for each millivolt of pedestal, as the plan's trial found.

A lead-in of uncounted coarse steps while TR still holds T at vs cuts that tenfold (0.075 mV of
error for each millivolt of pedestal at tt and fast_hot), because TM1 relaxes towards its steady
lag with each step and the lead-in's charge comes from vs. What is left is the spill itself. The
spill and the lead-in share clocks 294 to 311, so the spill gets only clocks 294 to 296. In that
time S does not reach cutoff. At fast_hot TM1 enters the lead-in still in strong inversion, with
S rising 20 mV a clock against 6 mV a clock when tracking. At slow_cold a spill level near TM1's
threshold left S creeping up from ground. S then relaxes by about 0.7 of its remaining error per
step, not the 0.5 that the lag law gives for weak inversion, so five steps leave up to 15 mV.

Fix
---

The coarse staircase's lead-in starts at 0.803 V, high enough for TM1 to conduct at slow_cold, and
climbs five steps (clocks 297 to 311) to code 0 (Khomet design, Table mode). During the spill it
rests on a pedestal above the lead-in's first level that follows temperature through its
resistor's tc1 and tc2 (-10, 35 and 80 mV at -20, 27 and 85 C), which sets how far the
strong-inversion start runs ahead. The pedestal was fitted at the three corners, which pair
process with temperature, so the pairings they leave out are not covered yet. A start that does
not depend on the corner needs more blanking clocks for the spill than the timing has.
