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

Every figure below comes from `.ci/run` on a clean clone of commit 8028cb4, which ran
`signoff run` on signoff/khomet.toml and signoff/khomet_core.toml. In both, the core (th_inv,
cap_array, ref_gen and out_pmos) is simulated as its extracted layout, capacitance only, and the
level shifters and the line switch as schematics with estimated wire loads. khomet_core ended
SIGNOFF PASS, with DRC clean, LVS matched and its two faults caught by LVS. Limits are the
specification's, except the project's own rows from line_history down. Rows not met are on
signoff/pending with their reasons.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| gamma_conversion | at most 12.5 mV | 30.2 mV | 25.4 mV | 38.6 mV | missed, pending after three recorded attempts |
| gamma_conversion_typical | at most 6.25 mV at tt | 30.2 mV | | | missed, pending after three recorded attempts |
| swing | at least 1.6 V | 1.647 V | 1.621 V | 1.657 V | met |
| linearity (both configurations) | at most 12.5 mV, extracted core | 2.17 mV | 5.52 mV | 1.31 mV | met |
| hold_level | at most 3 mV at fast_hot | | | 0.57 mV | met |
| hold_line | at most 3 mV at fast_hot | | | 0.027 mV | met |
| threshold compensation goal | at most 30 mV from typical | 1.8499 V | 1.8528 V | 1.8469 V | met, 3.0 mV (mid-code level at 3.3 V, 27 C, each process) |
| threshold_mismatch | sigma at most 8 mV | 1.60 mV | | | met, 20 samples |
| power | at most 16 uW per column | 9.96 uW | | | met, logic included |
| model_agreement | at most 3 mV | | | | pending, no error model yet |
| logic_bench | 0 failures | 0 | | | met |
| logic_reset | 0 unknowns | 0 | | | met |
| flow rows | no violation, no negative slack | | | | met in signoff sim of the flow bench, not yet in a CI run: no route violation, setup and hold slack 17.47 and 0.44 ns at the slow corner, 18.48 and 0.19 ns at the fast one |
| line_history | at most 2 mV | 0.40 mV | 0.43 mV | 0.39 mV | met |
| tm1_headroom | at least 0.12 V at ff, 85 C, vdd 3.0 V | | | 0.278 V | met |
| ls_flip_slow_cold | at most 24 ns | | 2.51 ns | | met |
| ls_flip_crossing | at most 24 ns at ss, 3.6 V, vddl 1.08 V, -20 C | | 2.22 ns | | met |
| tgate_ron | at most 2.85 kOhm | 971 Ohm | 1353 Ohm | 762 Ohm | met |
| tgate_leakage | at most 1.7 nA at fast_hot | | | 24 pA | met |
| linearity_mismatch | at most 12.5 mV in each of 5 samples at tt | 1.48 to 6.27 mV | | | met |

The crossings that the three corners leave out were run once outside CI (Crossings). At
ff, 85 C and vdd 3.0 V the linear INL is 15.4 mV on the schematic, which is listed on
signoff/pending.

## Set-up

Two commands do all the set-up on a fresh machine of this kind. The first runs the main job,
one eight-column conversion at the typical corner, which prints the eight line levels against
their codes (`code_N_line_v`), the worst error after endpoint correction and the swing. The
second passes the tests.

```
make main
make test
```

Both need the tools of the machine image (ngspice, Verilator, Icarus, Yosys, OpenSTA, OpenROAD,
KLayout and signoff), the stock OpenROAD flow scripts under `$FLOW_HOME` (by default
/opt/orfs/flow), the IHP SG13G2 kit under `$PDK_ROOT`, and `$PYTHON_EXE`, a Python with the
klayout module, which draws the core into build/layout/core.gds (`make layout`, part of `make build`). `make test` puts the Python packages of
requirements.txt into a venv under build/. `.ci/run` installs the system packages, checks for
the tools, builds, tests and runs the whole sign-off.

One bench at one corner runs with `make BENCH CORNER=NAME`, for example `make hold
CORNER=fast_hot`. Benches: conv_gamma, conv_linear, hold, thresh, power, ls_flip, tgate_ron;
`make logic` runs the logic bench and `make gatesim` the logic benches on the synthesised
netlist. `make flow` takes the controller through the stock OpenROAD flow with the project's
flow/config.mk and SDC, times the routed layout at the slow and fast corners, and runs the logic
benches on the routed netlist, in about two and a half minutes. `make stimuli` rewrites the
committed bench stimuli in benches/stimuli/ from khomet/stimuli.py, and `make layout-png` redraws
doc/images/core_layout.png from the GDS.
`make plots` draws the datasheet's other plots into doc/images/ with scripts/plots.py. The
transfer and the INL and DNL plots take the error model's records in doc/records/ and the spec
folder of a whole sign-off (PLOT_RECORDS and PLOT_SPEC). The settling plot reruns one conv_gamma
run at tt for its line waveforms, which takes about 7 minutes for signoff's run and 4 for the
rerun, or only the rerun when PLOT_RUN names an existing run folder.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification over the
corners and mismatch (`signoff help`). `make signoff` runs it whole on signoff/khomet.toml, whose
limits come unchanged from the locked copy in signoff/khomet.limits.toml. signoff/khomet_core.toml
judges the drawn core alone (DRC, LVS, extraction and linearity), with the locked
signoff/khomet_core.limits.toml. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on signoff/pending, the one list of rows not yet met and parts not yet built, which CI prints.
