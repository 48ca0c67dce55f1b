# Khomet

Khomet is one column group of a microdisplay data-line driver in IHP SG13G2: an 8-bit gamma DAC
for each of eight columns that holds a shared 256-step staircase by charge metering at the step
its pixel code selects, and puts that level on a 10 pF data line through a PMOS charge-metering
follower. It has no operational amplifier and no quiescent current. The analog blocks are
hand-written SPICE on the kit's sg13_hv devices and cap_cmim, and the controller is
SystemVerilog on sg13g2_stdcell, cosimulated in ngspice through d_cosim and Verilator.

```
staircase ──► TM1 gate (inverting NMOS metering, CM:CO = 12:4 units of 0.5 pF)
                 T ── CO ── B ◄── TMR clamp from vb (diode-connected PMOS, threshold reference)
                 │               └──► TM2 gate (noninverting PMOS metering) ── X ── TG ──► line
  vs ─ TR ─► T   S ── CM         vdd ─ TP2 ─► X            X ─ TM2 ─ TD ─► vss   2 kOhm, 10 pF
controller: line counter, code registers, hold comparators, phase decoder ──► level shifters
```

The design, its timing and the reasons for each choice are in doc/. The review of the plan and
its cases are in doc/design_review.rst, the design failures met on the way in doc/notes/, and
the attempts at the gamma rows in doc/gamma_attempts.rst.

## Results

RESULTS_TABLE

## Set-up

Two commands do all the set-up on a fresh machine of this kind. The first runs the main job,
one eight-column conversion at the typical corner, which prints the eight line levels against
their codes (``code_N_line_v``) and their errors after endpoint correction. The second passes
the tests.

```
make main
make test
```

Both need the tools of the machine image (ngspice, Verilator, Icarus, Yosys, OpenSTA), the IHP
SG13G2 kit under `$PDK_ROOT`, and Python with the packages in requirements.txt. `.ci/run`
installs what it can, checks for the rest, and runs the whole sign-off.

One bench at one corner runs with `make BENCH CORNER=NAME`, for example `make hold
CORNER=fast_hot`. Benches: conv_gamma, conv_linear, hold, thresh, power, ls_flip, tgate_ron;
`make logic` runs the logic bench and `make gatesim` the logic benches on the synthesised
netlist. `make stimuli` rewrites the committed bench stimuli in benches/stimuli/ from
khomet/stimuli.py.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the
corners and mismatch (`signoff help`). `make signoff` runs it whole on signoff/khomet.toml, whose
limits come unchanged from the locked copy in signoff/khomet.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on signoff/pending, the one list of rows not yet met and parts not yet built, which CI prints.
