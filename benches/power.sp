Khomet power of one line, eight columns on the gamma-2.2 staircase
.include $ROOT/circuits/khomet.sp
.include $ROOT/circuits/channel.sp
.include $ROOT/benches/rig.inc
.include $ROOT/benches/eight_columns.inc
.include $ROOT/benches/stimuli/power.inc
acodes [c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 c47 c48 c49 c50 c51 c52 c53 c54 c55 c56 c57 c58 c59 c60 c61 c62 c63] code_source
.model code_source d_source(input_file="$ROOT/benches/stimuli/power_codes.txt")

.save v(vdd) v(vddl) v(vs_src) v(vb_src) v(stair_src) v(drain) i(vvdd) i(vvddl) i(vvs) i(vvb) i(vstair) i(vdrain)
.tran 10n {t_stop}

* energy of every supply and reference over one whole line
.meas tran energy_vvdd integ par('-v(vdd)*i(vvdd)') from={t_power_from} to={t_power_to}
.meas tran energy_vvddl integ par('-v(vddl)*i(vvddl)') from={t_power_from} to={t_power_to}
.meas tran energy_vvs integ par('-v(vs_src)*i(vvs)') from={t_power_from} to={t_power_to}
.meas tran energy_vvb integ par('-v(vb_src)*i(vvb)') from={t_power_from} to={t_power_to}
.meas tran energy_vstair integ par('-v(stair_src)*i(vstair)') from={t_power_from} to={t_power_to}
* the drain pin hands back more than it draws over a line; only what it draws is counted, because a
* ramp generator spends its own supply on that and gains nothing from the rest
.meas tran energy_vdrain integ par('max(0, -v(drain)*i(vdrain))') from={t_power_from} to={t_power_to}
.meas tran analog_uw param='(energy_vvdd+energy_vvddl+energy_vvs+energy_vvb+energy_vstair+energy_vdrain)/(t_power_to-t_power_from)/8*1e6'

.end
