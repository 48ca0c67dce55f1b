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
     - b vb kc kh_b kb vdd vss
   * - output stage (TP2, TM2, TD)
     - circuits/out_pmos.sp
     - b x kp2_b kd vdd vss
   * - drawn core: track-and-hold, array, reference and output stage
     - circuits/core.sp
     - ramp vs vb t s b x kp1 kh_b kr_b kc kb kp2_b kd vdd vss
   * - line switch
     - circuits/tgate.sp
     - x line kg kg_b vdd vss
   * - level shifter, 1.2 V to 3.3 V
     - circuits/ls.sp
     - in out out_b vddl vdd vss
   * - one column
     - circuits/channel.sp
     - ramp vs vb drain line kh_in kp1 kr_b kc kb kg kg_b kp2_b kd vddl vdd vss
   * - eight columns and seven shared phase shifters
     - circuits/khomet.sp
     - ramp vs vb drain line0..7 kh_in0..7 kp1_in kb_in kc_in kr_in kg_in kp2_in kd_in vddl vdd vss
   * - controller
     - rtl/khomet_ctrl.sv
     - clk rst_n mode code[63:0] kh[7:0] kh_f[7:0] kp1 kb kc kr kg kp2 kd line_start

Pins of the IP are vdd (3.0 to 3.6 V), vddl (1.08 to 1.32 V), vss, ramp, drain, vs (vdd less 0.2 V, a
quiet reference), vb (0.8 V), clk (15.625 MHz), rst_n, the codes and the eight lines. Column i's
code is code[8i+7:8i].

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
