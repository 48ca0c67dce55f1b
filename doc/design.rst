Khomet design
=============

Each column holds the shared staircase by charge metering. During the ramp the NMOS TM1, gate on
the staircase, meters charge from T into CM, so S follows the staircase one threshold lower and T
falls by three times the rise of S (CM:CO is 12:4 units of 0.5 pF). On the falling clock edge in
the step that matches the column's code, TH lifts S to vdd and TM1 is cut off from its source side
with almost no channel charge. The step is carried to the bottom plate B of CO: T is restored to
vs, and B rises by the held step. The PMOS TM2, gate on B, then meters the precharged data line
down until it nears cutoff one threshold above B. B was clamped before the ramp by the
diode-connected PMOS TMR from vb, which matches TM2, so the two thresholds cancel and code 0 lands
near vb. TM1's threshold cancels too, because the spill sets S one threshold below the staircase before the ramp and only the rise of S reaches T.

TM2 and TMR are both 8 um wide and 1 um long. TM2 must bring the 10 pF line close to cutoff
within the 28-clock window whatever level it starts from, or the top codes, which start closest
to their level, end lower than the rest. A 4 um by 2 um TM2 of the same gate area still ended
about 0.2 V above cutoff and compressed the top of the transfer at vdd 3.0 V (note Linearity at
the fast, hot, low-supply crossing). Code 0 sits at about 0.84 V and code 255 of the linear
staircase at about 2.51 V, which leaves 0.49 V of precharge margin at vdd 3.0 V.

None of the blocks carries a bias current. Power goes into charging CM and the line once a line,
the level shifters' edges and the controller's clock.

Blocks
------

.. list-table::
   :header-rows: 1

   * - block
     - file
     - ports
   * - track-and-hold (TM1, TP1, TH, TR)
     - circuits/th_inv.sp
     - ramp t s kp1 kh_b kr_b vs vdd vss
   * - capacitor array, 12 units for CM (one of them the drain unit) and 4 for CO
     - circuits/cap_array.sp
     - t b s d vss
   * - reference and clamp (TMR, TBH, TBR, TB)
     - circuits/ref_gen.sp
     - b vb kc kh_f_b kb vdd vss
   * - output stage (TP2, TM2, TD)
     - circuits/out_pmos.sp
     - b x kp2_b kd vdd vss
   * - drawn core: track-and-hold, array, reference and output stage
     - circuits/core.sp
     - ramp vs vb dr t s b x kp1 kh_b kh_f_b kr_b kc kb kp2_b kd vdd vss
   * - fine branch of the table mode (TM1F, CMF, TP1F, THF), schematic beside the core
     - circuits/th_fine.sp
     - ramp_f t s_f kp1 kh_f_b vdd vss
   * - line switch
     - circuits/tgate.sp
     - x line kg kg_b vdd vss
   * - level shifter, 1.2 V to 3.3 V
     - circuits/ls.sp
     - in out out_b vddl vdd vss
   * - one column, with its two hold shifters
     - circuits/channel.sp
     - ramp ramp_f vs vb drain line kh_in kh_f_in kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss
   * - eight columns and seven shared phase shifters
     - circuits/khomet.sp
     - ramp ramp_f vs vb drain line0..7 kh_in0..7 kh_f_in0..7 kp1_in kb_in kc_in kr_in kg_in kp2_in
       kd_in vddl vdd vss
   * - controller
     - rtl/khomet_ctrl.sv
     - clk rst_n mode code[63:0] kh[7:0] kh_f[7:0] kp1 kb kc kr kg kp2 kd line_start

Pins of the IP are vdd (3.0 to 3.6 V), vddl (1.08 to 1.32 V), vss, ramp, ramp_f (0 V in the
staircase mode), drain, vs (vdd less 0.2 V, a quiet reference), vb (0.8 V), clk (15.625 MHz),
rst_n, mode, the codes and the eight lines. Column i's code is code[8i+7:8i].

Timing
------

A line is 312 clocks (19.968 us). Clock c counts from the first step of the staircase. "At c" is
the rising edge that starts clock c, and c.5 the falling edge inside it.

.. list-table::
   :header-rows: 1

   * - phase
     - on
     - off
     - what it does
   * - staircase
     - step c in clocks 0 to 255
     - pedestal from 256, R0 at 311
     - shared ramp, 30 mV above R0 at step 0
   * - kh[i]
     - code.5
     - 257.5
     - hold: TH lifts S, TBH opens the clamp
   * - kh_f[i]
     - code.5
     - 257.5
     - fine hold of table mode, with kh[i] in staircase mode
   * - kc
     - 303
     - 257
     - clamp switch TBR
   * - kr
     - 258
     - 311.5
     - TR restores T to vs
   * - kg
     - 259
     - 291
     - line switch
   * - kp2
     - 259.5
     - 262.5
     - precharge of X and the line
   * - kd
     - 263
     - 259
     - metering sink of TM2, on through blanking so X stays pinned
   * - kp1
     - 292
     - 294
     - S to ground, then spill
   * - kb
     - 292
     - 302
     - B to ground, long enough for T to settle after a high code
   * - line_start
     - 0
     - 1
     - marks clock 0 for the staircase source

Codes are loaded one column a clock, column i on the rising edge at clock 300 + i, so codes
presented before clock 300 and held until 308 are converted on the line that starts 12 clocks
later. The mode input is taken with column 0, so a change of mode takes effect at a line boundary
in every column. After reset the counter starts at 291, so the first load comes 9 clocks after
reset and the first line is a whole one. The reset state is the state of
clock 291: TP1, TP2, TB and the line switch open, TR and TD on.

In table mode (mode high) each code k is looked up in a gamma table, n = round(1023 (k/255)^2.2),
which scripts/gamma_table.py writes into rtl/khomet_gamma_table.sv (``make gamma-table``). The
coarse step c = n[9:5] sets kh[i] at (3c + 2).5 and the fine step f = n[4:0] sets kh_f[i] at
(128 + 4f + 3).5, so the last coarse hold (95.5) comes 36 clocks before the first fine hold
(131.5). Code 52, for example, gives n = 31 with kh at 2.5 and kh_f at 255.5, and code 53 gives
n = 32 with kh at 5.5 and kh_f at 131.5. The column registers hold 10 bits, and in staircase mode
they hold the code itself.

Every pair of switches that could fight is break-before-make by at least half a clock (TH and TP1,
TP2 and TD, TB and TBR, TB and the line switch), and the logic bench checks each of them on every
clock of several lines in both modes and three resets.

Staircase
---------

The benches use R0 = 0.80 V and a first step of 30 mV. During the spill the staircase rests on
a pedestal (note Spill pedestal). Each law has its own pedestal, span and drain, and each of the
three follows temperature through its own resistor in the bench's sources: a current into
100 Ohm with a tc1 and tc2, in series with the staircase for the pedestal and the span, and as
the drain pin's source for the drain. Their values at the ends and the middle of the range are:

.. list-table::
   :header-rows: 1

   * - staircase
     - temperature
     - pedestal
     - span
     - drain
   * - gamma 2.2
     - -20 C
     - 145.1 mV
     - 0.6786 V
     - 2.172 V
   * -
     - 27 C
     - 167.5 mV
     - 0.6464 V
     - 2.462 V
   * -
     - 85 C
     - 196.3 mV
     - 0.6365 V
     - 2.727 V
   * - linear
     - -20 C
     - 32.6 mV
     - 0.74 V
     - none
   * -
     - 27 C
     - 46 mV
     - 0.74 V
     - none
   * -
     - 85 C
     - 62.5 mV
     - 0.74 V
     - none

The gamma staircase's coefficients pass through the lag law's best design at each of the three
temperatures (Gamma conversion attempts, Attempt 4). The linear pedestal rises 0.285 mV/K and its
span is fixed.

The drain pin carries the bottom plate of one CM unit in every column. It rests at the drain's
value, falls linearly to 0 V from clock 0 to clock 256 and rises again during clock 292, while
kp1 holds S at ground. The charge it pulls from S during the ramp is metered from T by TM1, so
it is part of the sample (Gamma conversion attempts, section Attempt 3). Its value follows
temperature as the table gives. The staircase, drain, clock, vs and vb reach the circuit
through source impedances with real edges.

Table mode
----------

In the staircase mode the gamma error is TM1's lag, which follows the logarithm of the
staircase's slope and so changes along a gamma staircase (Gamma conversion attempts). The table
mode takes the gamma curve from the controller's table instead and converts linearly, where the
lag is an offset. It is the charge-summing conversion of "Charge-metering sampling circuits and
their applications" (section Applications: Linear charge-summing DAC), segmented into a coarse
and a fine branch that meter one after the other from the same T, while CO sums their charge and
B stays clamped.

The coarse branch is the staircase mode's chain on a coarse staircase of 32 steps of 23.125 mV from
0.918625 V, one step above the last lead-in step, 3 clocks each over clocks 0 to 95. The fine
branch, th_fine, meters from T through TM1F (a copy of TM1) into CMF, one 0.5 pF unit, on ramp_f,
which rises one fine step of 8.69 mV every 4 clocks from clock 0. Its first 32 steps are a lead-in
that settles TM1F's lag and keeps the clamp carrying the fine current from the start, and the 32
from clock 128 on are counted. The controller holds coarse step c at (3c + 2).5 and fine step f at
(128 + 4f + 3).5, and TBH now follows kh_f, so the clamp lets go of B only at the fine hold, the
last of the line. Code 109, for example, gives n = 158, so TH lifts S at 14.5 and THF lifts S_F at
251.5, and the line falls by 4 coarse steps and 30 fine ones from code 0's level.

.. list-table::
   :header-rows: 1

   * - staircase
     - spill
     - lead-in
     - counted steps
   * - coarse (ramp)
     - clocks 256 to 296, 35 mV above the lead-in's start at 27 C (-10 mV at -20 C, 80 mV at 85 C)
     - 5 steps from 0.803 V, clocks 297 to 311, while TR still holds T
     - 32 steps of 23.125 mV from 0.918625 V, one step above the last lead-in step, clocks 0
       to 95, then flat to 255
   * - fine (ramp_f)
     - 0.80 V from clock 256
     - 32 steps of 8.69 mV, clocks 0 to 127
     - 32 steps of 8.69 mV, clocks 128 to 255

The fine step is set so that 31 fine steps meter 31/32 of a coarse step's charge, counting the
capacitance that S and S_F carry besides CM and CMF: the fine step is the coarse step times
C_S / (32 C_SF). The fine_step bench measures C_S and C_SF at mid-range on the extracted core and
th_fine's schematic, 6.104 pF and 0.508 pF at tt, a ratio of 0.3758 (0.3757 at slow_cold and
0.3759 at fast_hot; signoff sim of fine_step at the three corners before the table mode was
committed). signoff runs no bench that no row uses, so CI does not run fine_step; ``make
fine_step CORNER=tt`` does.

The coarse branch's code 0 is held three clocks after TR lets go of T, so TM1 must already meter
at its steady lag then. The coarse staircase therefore climbs five lead-in steps while TR still
holds T at vs, whose charge comes from vs, and its spill pedestal follows temperature (note
Start of the coarse branch). The drain pin rests at 0 V in the table mode through its 100 Ohm.

The gamma table maps codes 0 to 16 to n of 2 or less, so the table mode resolves 233 distinct
levels of the 256, each within half a 10-bit step of the gamma curve. In the staircase mode
ramp_f rests at 0 V, kh_f fires with kh, and TM1F adds only its drain junction and overlap to T.
