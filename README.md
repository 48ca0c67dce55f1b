# Khomet

Khomet is one column group of a microdisplay data-line driver in IHP SG13G2: an 8-bit gamma DAC
for each of eight columns that holds a shared 256-step staircase by charge metering at the step
its pixel code selects, and puts that level on a 10 pF data line through a PMOS charge-metering
follower. It has no operational amplifier and no quiescent current. The analog blocks are
hand-written SPICE on the kit's sg13_hv devices and cap_cmim, and the controller is
SystemVerilog on sg13g2_stdcell, cosimulated in ngspice through d_cosim and Verilator.

```
                 ramp
                  │
  vs ─ TR ──► T ─ TM1 ─ S ─ CM (5.5 pF) ─ vss      vdd ─ TH ─► S ─ TP1 ─► vss
              │           S ─ one CM unit (0.5 pF) ─ drain
              │
              CO (2 pF)
              │
  vb ─ TMR ─ TBH ─ TBR ─► B ─► TM2 gate     vdd ─ TP2 ─► X ─ TM2 ─ TD ─► vss
                          B ─ TB ─► vss                   X ─ TG ──► line (2 kOhm, 10 pF)

  controller: line counter, code registers, hold comparators, phases ─► level shifters ─► switches
```

The documents are in doc/: Khomet design (blocks, ports, timing and staircase), Khomet core
layout (the drawn and extracted core), Design review (the review of the plan, its cases and what
each run measured), Gamma conversion attempts, Crossings (the benches at the corner pairings that
the sign-off corners leave out), and one note for each design failure met on the way
(doc/notes/).

## Results

The figures come from `signoff run signoff/khomet.toml` at commit 07d4e3b, on the schematic
with junction areas and estimated wire loads; nothing is extracted yet. The hold_level figure and
the rows from ls_flip_slow_cold down come from `signoff sim` of their benches at commit 6d8ebf2,
where the held sample is read as B's node charge (Design review, case R5). Limits are the
specification's, except the project's own rows from line_history down. Rows not met are on
signoff/pending with their reasons.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| gamma_conversion | at most 12.5 mV | 116.2 mV | 98.5 mV | 143.2 mV | missed, pending (attempt 1) |
| gamma_conversion_typical | at most 6.25 mV at tt | 116.2 mV | | | missed, pending (attempt 1) |
| swing | at least 1.6 V | 1.671 V | 1.639 V | 1.693 V | met |
| linearity | at most 12.5 mV, extracted core | 4.2 mV | 12.3 mV | 11.1 mV | met on the schematic; the extracted core is pending |
| hold_level | at most 3 mV at fast_hot | | | 0.63 mV | met |
| hold_line | at most 3 mV at fast_hot | | | 0.023 mV | met |
| threshold compensation goal | at most 30 mV from typical | 1.921 V | 1.933 V | 1.912 V | met, 12.9 mV (mid-code level at 3.3 V, 27 C, each process) |
| threshold_mismatch | sigma at most 8 mV | 2.05 mV | | | met, 20 samples |
| power | at most 16 uW per column | 9.79 uW | | | met (3.80 uW of it logic, from OpenSTA) |
| model_agreement | at most 3 mV | | | | pending, no error model yet |
| logic_bench | 0 failures | 0 | | | met |
| logic_reset | 0 unknowns | 0 | | | met |
| flow rows | no violation, no negative slack | | | | pending, no flow yet |
| line_history | at most 2 mV | 0.26 mV | 0.25 mV | 0.27 mV | met |
| ls_flip_slow_cold | at most 24 ns | | 2.51 ns | | met |
| ls_flip_crossing | at most 24 ns at ss, 3.6 V, vddl 1.08 V, -20 C | | 2.22 ns | | met |
| tgate_ron | at most 2.85 kOhm | 971 Ohm | 1353 Ohm | 762 Ohm | met |
| tgate_leakage | at most 1.7 nA at fast_hot | | | 24 pA | met |
| linearity_mismatch | at most 12.5 mV in each of 5 samples at tt | 3.3 to 7.8 mV | | | met |

The linear transfer at the typical corner, from the same bench alone
(`signoff sim signoff/khomet.toml conv_linear --corner tt`), gives an endpoint INL of 4.245 mV
(code 219) and a swing of 1.773 V, the same as in the whole run.

## Set-up

Two commands do all the set-up on a fresh machine of this kind. The first runs the main job,
one eight-column conversion at the typical corner, which prints the eight line levels against
their codes (`code_N_line_v`), the worst error after endpoint correction and the swing. The
second passes the tests.

```
make main
make test
```

Both need the tools of the machine image (ngspice, Verilator, Icarus, Yosys, OpenSTA and
signoff) and the IHP SG13G2 kit under `$PDK_ROOT`. `make test` puts the Python packages of
requirements.txt into a venv under build/. `.ci/run` installs the system packages, checks for
the tools, builds, tests and runs the whole sign-off.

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
